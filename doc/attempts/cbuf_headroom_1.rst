Compliance of X, first attempt
==============================

With X mirror units of 15 by 3 um, the cbuf_op bench read a loss of 3.77 % of X's current at ss_hot
when X is lifted 50 mV past full scale, against 0.5 %, on the schematic, and 3.76 % on the extracted
core (Design failures, "Compliance of X at the slow, hot corner").
