# unmet list with an id that is not U and digits (test case: the reader must refuse it)

| id | what | limit | measured | run |
|---|---|---|---|---|
| U1a | a figure | 10 % (issue 3) | 12 % | make char, tt |
