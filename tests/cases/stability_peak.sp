* A loop of one pole at 1 kHz whose gain rises back to about 3 at a 10 MHz resonance of Q 30,
* beside a known loop in the other filter place.

.subckt resonant load drive
egain input 0 load 0 -1000
rfirst input first 1k
cfirst first 0 159.155n
ebuffer buffered 0 first 0 1
rdamping buffered tank 0.5305
ltank tank second 253.3n
ctank second 0 1n
eoutput output 0 second 0 1
routput output drive 100
rload load 0 1meg
.ends resonant

xfirst_one first_one_load first_one_drive resonant
vfirst_one_voltage first_one_load first_one_drive dc 0 ac 0
ifirst_one_current 0 first_one_drive dc 0 ac 0

xsecond_one second_one_load second_one_drive loop second=3meg
vsecond_one_voltage second_one_load second_one_drive dc 0 ac 0
isecond_one_current 0 second_one_drive dc 0 ac 0
