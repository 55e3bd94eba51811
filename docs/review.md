# Albanc: the design review's findings, their tests and their state

One row for each finding of *Albanc design review of the plan* (R1 to R12), and for each case of the
second review of the plan. "Test" names the bench or run that shows the finding; "State" says what
that run showed, and which run it was. Figures are schematic figures unless a row says otherwise.

| # | finding | test or run that shows it | state |
|---|---|---|---|
