# a well-formed unmet list of two rows (test case: the reader must accept it)

| id | what | limit | measured | run |
|---|---|---|---|---|
| U01 | a figure | 10 % (issue 3) | 12 % | make char, tt |
| U02 | a cell | built (issue 16) | not built | issue 16 |
