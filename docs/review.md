# Review table

Each finding of the plan's design review (/work/shared/design-review.md's DR1-DR11 and L1-L7,
kept here in the project's own words) and of the second review (issue 4), with the bench or
test that covers it and its status as measured. Rows are signoff/partdsar.toml's; a figure names
the run that made it (RUN_NAME below).

REVIEW_TABLE
