# unmet list with one id twice (test case: the reader must refuse it)

| id | what | limit | measured | run |
|---|---|---|---|---|
| U01 | a figure | 10 % (issue 3) | 12 % | make char, tt |
| U01 | another figure | 20 % (issue 3) | 25 % | make char, ss |
