# unmet list with an empty measured field (test case: the reader must refuse it)

| id | what | limit | measured | run |
|---|---|---|---|---|
| U01 | a figure | 10 % (issue 3) |  | make char, tt |
