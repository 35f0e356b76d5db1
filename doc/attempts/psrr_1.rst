Supply rejection, first attempt
===============================

The mid-rail filter's share of capacitance returned to VDD was swept from 0.2 to 0.4 of 10.9 pF,
and PB and PC were decoupled to VDD with 0 to 20 pF, with the current buffer as it stood before its
mirrors were resized. The psrr bench read at best 29.2 dB at ss_cold against 30 dB.
