Compliance of X, third attempt
==============================

Units of 80 by 2 um read 0.77 % at ss_hot on the schematic, still over 0.5 %, with the M6 and M8 loop
under 45 degrees. M7's output conductance rises steeply in its last 100 mV above saturation at 1.62 V
and 85 C, and none of the four sizes kept the loss within 0.5 %.
