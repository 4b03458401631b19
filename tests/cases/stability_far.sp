* Loops whose first pole lies far below the sweep's start. The stimulus loop starts 89 degrees
* from 0, and the trim loop, with a second pole at 0.3 Hz, 72 degrees from -180.

xstimulus stimulus_load stimulus_drive loop gain=-1e6 first=1m second=10meg
vstimulus_voltage stimulus_load stimulus_drive dc 0 ac 0
istimulus_current 0 stimulus_drive dc 0 ac 0

xtrim trim_load trim_drive loop gain=-1e6 first=1m second=0.3
vtrim_voltage trim_load trim_drive dc 0 ac 0
itrim_current 0 trim_drive dc 0 ac 0
