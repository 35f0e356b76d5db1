* supply and board
vdd VDD 0 {vdd}
vboard BOARD 0 {vdd/2}

* photodiode, 10 pF with 50 Mohm of shunt, through 50 ohm into IN
cpd PDA VCM 10p
rpd_shunt PDA VCM 50meg
rpd_series PDA IN 50

* z load returned to the board's mid-rail
rload OUT BOARD 10k
cload OUT BOARD 10p
