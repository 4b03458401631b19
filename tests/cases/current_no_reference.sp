* The known macro without the reference source at VREFD.

vsupply vdd 0 1.8
iload vdd 0 pwl(0 0 11.2u 0 11.205u 805u 131.2u 805u 131.205u 0.04u)
viref iref 0 0.2
vbias_gate bias_gate 0 1.2
vamp_bias ib_amp 0 0.7
imain1 0 main1 31.25u
vmain1 main1 0 0
imain2 0 main2 31.25u
vmain2 main2 0 0
imain3 0 main3 31.25u
vmain3 main3 0 0
imain4 0 main4 31.25u
vmain4 main4 0 0
imain5 0 main5 31.25u
vmain5 main5 0 0
imain6 0 main6 31.25u
vmain6 main6 0 0
imain7 0 main7 31.25u
vmain7 main7 0 0
imain8 0 main8 31.25u
vmain8 main8 0 0
imain9 0 main9 31.25u
vmain9 main9 0 0
imain10 0 main10 31.25u
vmain10 main10 0 0
imain11 0 main11 31.25u
vmain11 main11 0 0
imain12 0 main12 31.25u
vmain12 main12 0 0
imain13 0 main13 31.25u
vmain13 main13 0 0
imain14 0 main14 31.25u
vmain14 main14 0 0
imain15 0 main15 31.25u
vmain15 main15 0 0
imain16 0 main16 31.25u
vmain16 main16 0 0
