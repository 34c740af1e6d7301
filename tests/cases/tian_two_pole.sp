ideal two-pole loop with known loop gain, for the Tian probe measurement
* amplifier: input resistance 1 MOhm, gm = 1 mS into 1 MOhm || 159.15 pF (pole at 1 kHz), inverting
rin B 0 1meg
gamp N1 0 B 0 1m
r1 N1 0 1meg
c1 N1 0 159.155p
* second pole at 1 MHz behind a buffer
ebuf1 N2 0 N1 0 1
r2 N2 N3 1k
c2 N3 0 159.155p
ebuf2 N4 0 N3 0 1
* divider, 50 kOhm source resistance into the amplifier's 1 MOhm
rtop N4 A 100k
rbot A 0 100k
* Tian probe between the divider (A) and the amplifier input (B)
vprobe A B dc 0 ac 0
iprobe 0 B dc 0 ac 0
.control
alter @vprobe[acmag] = 1
ac dec 50 10 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 100meg
wrdata tian_voltage.txt ac1.v(b) ac1.i(vprobe)
wrdata tian_current.txt ac2.v(b) ac2.i(vprobe)
.endc
.end
