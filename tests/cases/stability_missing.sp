* The first amplifier place holds a known loop and the second none. The trim place holds a loop
* whose gain of 0.5 never crosses 1.

xamplifier_one amplifier_one_load amplifier_one_drive loop second=1meg
vamplifier_one_voltage amplifier_one_load amplifier_one_drive dc 0 ac 0
iamplifier_one_current 0 amplifier_one_drive dc 0 ac 0

xtrim trim_load trim_drive loop gain=-0.5
vtrim_voltage trim_load trim_drive dc 0 ac 0
itrim_current 0 trim_drive dc 0 ac 0
