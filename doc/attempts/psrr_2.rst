Supply rejection, second attempt
================================

With the present current buffer, the share of the mid-rail filter returned to VDD was swept from
none to half of its eight capacitors. The psrr bench read at best 25.8 dB at ss_cold, with one of
eight on VDD, against 30 dB. With the whole filter on VSS it read 25.2 dB at
1 MHz and 12.5 uA at tt (Design failures, "Mid-rail filter on VSS alone"). The filter now charges
from the ladder's tap, and its share on VDD matches the earlier transfer from VDD to MID.
