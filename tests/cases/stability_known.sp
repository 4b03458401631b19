* Two known loops in the amplifier's two places, with 52 and 72 degrees of margin.

xamplifier_one amplifier_one_load amplifier_one_drive loop second=1meg
vamplifier_one_voltage amplifier_one_load amplifier_one_drive dc 0 ac 0
iamplifier_one_current 0 amplifier_one_drive dc 0 ac 0

xamplifier_two amplifier_two_load amplifier_two_drive loop second=3meg
vamplifier_two_voltage amplifier_two_load amplifier_two_drive dc 0 ac 0
iamplifier_two_current 0 amplifier_two_drive dc 0 ac 0
