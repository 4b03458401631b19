* Both pairs with ramps of 1 ns from rail to rail, so each crossing of 10 % or 90 % lies 0.1 ns from one end
* of its ramp. Early phases run 0.9 ns ahead of their late phases. At even edges the ending NMOS gate is the later
* to turn off and the starting NMOS gate the earlier to turn on, at odd edges the PMOS gates. Gaps in ps:
* amp 1 to 2 of 300 250 400 350, amp 2 to 1 of 450 500 350 400, filt 1 to 2 of 600 550 500 650 and filt 2 to 1
* of 400 300 450 350.

vsupply vdd 0 1.8
vamp1 amp1 0 pwl(0 1.8
+ 12502.000n 1.8 12503.000n 0
+ 15004.150n 0 15005.150n 1.8
+ 17501.800n 1.8 17502.800n 0
+ 20004.400n 0 20005.400n 1.8
+ 22502.000n 1.8 22503.000n 0
+ 25004.050n 0 25005.050n 1.8
+ 27501.800n 1.8 27502.800n 0
+ 30004.300n 0 30005.300n 1.8
+ )
vamp1b amp1b 0 pwl(0 0
+ 12501.800n 0 12502.800n 1.8
+ 15004.350n 1.8 15005.350n 0
+ 17502.000n 0 17503.000n 1.8
+ 20004.200n 1.8 20005.200n 0
+ 22501.800n 0 22502.800n 1.8
+ 25004.250n 1.8 25005.250n 0
+ 27502.000n 0 27503.000n 1.8
+ 30004.100n 1.8 30005.100n 0
+ )
vamp1e amp1e 0 pwl(0 1.8
+ 12501.100n 1.8 12502.100n 0
+ 15003.250n 0 15004.250n 1.8
+ 17500.900n 1.8 17501.900n 0
+ 20003.500n 0 20004.500n 1.8
+ 22501.100n 1.8 22502.100n 0
+ 25003.150n 0 25004.150n 1.8
+ 27500.900n 1.8 27501.900n 0
+ 30003.400n 0 30004.400n 1.8
+ )
vamp1eb amp1eb 0 pwl(0 0
+ 12500.900n 0 12501.900n 1.8
+ 15003.450n 1.8 15004.450n 0
+ 17501.100n 0 17502.100n 1.8
+ 20003.300n 1.8 20004.300n 0
+ 22500.900n 0 22501.900n 1.8
+ 25003.350n 1.8 25004.350n 0
+ 27501.100n 0 27502.100n 1.8
+ 30003.200n 1.8 30004.200n 0
+ )
vamp2 amp2 0 pwl(0 0
+ 12504.000n 0 12505.000n 1.8
+ 15002.000n 1.8 15003.000n 0
+ 17504.150n 0 17505.150n 1.8
+ 20001.800n 1.8 20002.800n 0
+ 22504.100n 0 22505.100n 1.8
+ 25002.000n 1.8 25003.000n 0
+ 27504.250n 0 27505.250n 1.8
+ 30001.800n 1.8 30002.800n 0
+ )
vamp2b amp2b 0 pwl(0 1.8
+ 12504.200n 1.8 12505.200n 0
+ 15001.800n 0 15002.800n 1.8
+ 17503.950n 1.8 17504.950n 0
+ 20002.000n 0 20003.000n 1.8
+ 22504.300n 1.8 22505.300n 0
+ 25001.800n 0 25002.800n 1.8
+ 27504.050n 1.8 27505.050n 0
+ 30002.000n 0 30003.000n 1.8
+ )
vamp2e amp2e 0 pwl(0 0
+ 12503.100n 0 12504.100n 1.8
+ 15001.100n 1.8 15002.100n 0
+ 17503.250n 0 17504.250n 1.8
+ 20000.900n 1.8 20001.900n 0
+ 22503.200n 0 22504.200n 1.8
+ 25001.100n 1.8 25002.100n 0
+ 27503.350n 0 27504.350n 1.8
+ 30000.900n 1.8 30001.900n 0
+ )
vamp2eb amp2eb 0 pwl(0 1.8
+ 12503.300n 1.8 12504.300n 0
+ 15000.900n 0 15001.900n 1.8
+ 17503.050n 1.8 17504.050n 0
+ 20001.100n 0 20002.100n 1.8
+ 22503.400n 1.8 22504.400n 0
+ 25000.900n 0 25001.900n 1.8
+ 27503.150n 1.8 27504.150n 0
+ 30001.100n 0 30002.100n 1.8
+ )
vfilt1 filt1 0 pwl(0 1.8
+ 12502.000n 1.8 12503.000n 0
+ 15004.100n 0 15005.100n 1.8
+ 17501.800n 1.8 17502.800n 0
+ 20004.200n 0 20005.200n 1.8
+ 22502.000n 1.8 22503.000n 0
+ 25004.150n 0 25005.150n 1.8
+ 27501.800n 1.8 27502.800n 0
+ 30004.250n 0 30005.250n 1.8
+ )
vfilt1b filt1b 0 pwl(0 0
+ 12501.800n 0 12502.800n 1.8
+ 15004.300n 1.8 15005.300n 0
+ 17502.000n 0 17503.000n 1.8
+ 20004.000n 1.8 20005.000n 0
+ 22501.800n 0 22502.800n 1.8
+ 25004.350n 1.8 25005.350n 0
+ 27502.000n 0 27503.000n 1.8
+ 30004.050n 1.8 30005.050n 0
+ )
vfilt1e filt1e 0 pwl(0 1.8
+ 12501.100n 1.8 12502.100n 0
+ 15003.200n 0 15004.200n 1.8
+ 17500.900n 1.8 17501.900n 0
+ 20003.300n 0 20004.300n 1.8
+ 22501.100n 1.8 22502.100n 0
+ 25003.250n 0 25004.250n 1.8
+ 27500.900n 1.8 27501.900n 0
+ 30003.350n 0 30004.350n 1.8
+ )
vfilt1eb filt1eb 0 pwl(0 0
+ 12500.900n 0 12501.900n 1.8
+ 15003.400n 1.8 15004.400n 0
+ 17501.100n 0 17502.100n 1.8
+ 20003.100n 1.8 20004.100n 0
+ 22500.900n 0 22501.900n 1.8
+ 25003.450n 1.8 25004.450n 0
+ 27501.100n 0 27502.100n 1.8
+ 30003.150n 1.8 30004.150n 0
+ )
vfilt2 filt2 0 pwl(0 0
+ 12504.300n 0 12505.300n 1.8
+ 15002.000n 1.8 15003.000n 0
+ 17504.450n 0 17505.450n 1.8
+ 20001.800n 1.8 20002.800n 0
+ 22504.200n 0 22505.200n 1.8
+ 25002.000n 1.8 25003.000n 0
+ 27504.550n 0 27505.550n 1.8
+ 30001.800n 1.8 30002.800n 0
+ )
vfilt2b filt2b 0 pwl(0 1.8
+ 12504.500n 1.8 12505.500n 0
+ 15001.800n 0 15002.800n 1.8
+ 17504.250n 1.8 17505.250n 0
+ 20002.000n 0 20003.000n 1.8
+ 22504.400n 1.8 22505.400n 0
+ 25001.800n 0 25002.800n 1.8
+ 27504.350n 1.8 27505.350n 0
+ 30002.000n 0 30003.000n 1.8
+ )
vfilt2e filt2e 0 pwl(0 0
+ 12503.400n 0 12504.400n 1.8
+ 15001.100n 1.8 15002.100n 0
+ 17503.550n 0 17504.550n 1.8
+ 20000.900n 1.8 20001.900n 0
+ 22503.300n 0 22504.300n 1.8
+ 25001.100n 1.8 25002.100n 0
+ 27503.650n 0 27504.650n 1.8
+ 30000.900n 1.8 30001.900n 0
+ )
vfilt2eb filt2eb 0 pwl(0 1.8
+ 12503.600n 1.8 12504.600n 0
+ 15000.900n 0 15001.900n 1.8
+ 17503.350n 1.8 17504.350n 0
+ 20001.100n 0 20002.100n 1.8
+ 22503.500n 1.8 22504.500n 0
+ 25000.900n 0 25001.900n 1.8
+ 27503.450n 1.8 27504.450n 0
+ 30001.100n 0 30002.100n 1.8
+ )
