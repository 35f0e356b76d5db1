tian probe on an ideal loop with a known loop gain
* inverting gain of 1000 with a pole at 10 kHz, 1 kohm out into 2 pF, sensed by 1 Mohm || 1 pF
esense n1 0 R 0 -1000
rpole n1 n2 1k
cpole n2 0 15.9155n
ebuffer n3 0 n2 0 1
rout n3 L 1k
cload L 0 2p
rin R 0 1meg
cin R 0 1p

vprobe R L dc 0 ac 0
iprobe 0 R dc 0 ac 0

.control
set num_threads=1
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 100 10g
wrdata case_voltage_0.txt v(R) i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 10g
wrdata case_current_0.txt v(R) i(vprobe)
.endc
.end
