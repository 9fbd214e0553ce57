# unmet list whose rows stand under no header (test case: the reader must refuse it)

| U01 | a figure | 10 % (issue 3) | 12 % | make char, tt |
