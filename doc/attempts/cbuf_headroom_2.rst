Compliance of X, second attempt
===============================

Units of 40 by 2 um and of 60 by 3 um read 1.07 and 0.97 % at ss_hot on the schematic, and left the
M6 and M8 loop with 28 to 38 degrees at 25 uA, under its 45 degree row.
