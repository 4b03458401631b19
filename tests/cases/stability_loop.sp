* A loop with a known loop gain, broken between its output and its load as in bench stability.
* Its gain is inverting, with two poles, each a 1 kohm resistor and a capacitor between buffers,
* and its output has 100 ohm against the load's 1 Mohm.

.subckt loop load drive gain=-1000 first=1k second=1meg
egain input 0 load 0 {gain}
rfirst input first 1k
cfirst first 0 {1/(6.283185307179586*1k*first)}
ebuffer buffered 0 first 0 1
rsecond buffered second 1k
csecond second 0 {1/(6.283185307179586*1k*second)}
eoutput output 0 second 0 1
routput output drive 100
rload load 0 1meg
.ends loop
