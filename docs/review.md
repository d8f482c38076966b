# bosring: the project's review table

One row per finding of the plan's design review (DR-1 to DR-10): the fix the plan carries, the
test or run that shows it here, and its state: **shown** (a run here shows the fix holding),
**built** (the part is in, its showing run is still to come), or **pending** (with the issue
or part that builds it). Cases of the second review of the plan are in doc/design_review.rst.

| # | finding | test or run that shows it | state |
|---|---|---|---|
DR_ROWS

## DR-8: what the transistor loop costs to simulate

DR8_TEXT
