"""A sign-off configuration's files: the configuration and every file that it includes (signoff's
`include`, one name or a list), as parsed TOML tables. Used by loops.py (the core's [[cell]]) and
records.py (the rows and the cells)."""
import tomllib


class ConfigError(Exception):
    """A configuration or an included file that can't be read or parsed."""


def parts(config, root):
    """[(name, table)] for CONFIG (a path relative to ROOT) and each file it includes, each file once."""
    found, todo, seen = [], [config], set()
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        try:
            table = tomllib.loads((root / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigError(f"can't read {name}: {error}") from error
        found.append((name, table))
        include = table.get("include", [])
        todo.extend([include] if isinstance(include, str) else include)
    return found
