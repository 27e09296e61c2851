# fogrx review table

Each finding of the design review of the plan (R1 to R10), and each case of the second review of the plan, with
the test or run that answers it here and its status, or the later work that will. Status words: **answered** (the
run named shows it), **in part** (what is shown and what is not), **open** (on `signoff/pending`), **not built yet**
(the part it needs does not exist; on `signoff/pending`).

## Design review of the architecture

| id | finding | answered by | status |
|---|---|---|---|
R1_ROW
R2_ROW
R3_ROW
R4_ROW
R5_ROW
R6_ROW
R7_ROW
R8_ROW
R9_ROW
R10_ROW

## Second review of the plan (cases found by reading the plan)

CASES
