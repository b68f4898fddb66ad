.subckt reference vocm vcmi vdd vss

* LADDER
* Ten 300 ohm units, 400 uA at 1.2 V. The boosted top-plate and summing-node pairs lift their boost
* capacitors from vcmi, about 16 uA on average, which pulled vcmi down by 77 mV and vocm by 52 mV
* through a 40 uA ladder.
xtop1 vdd top1 vss rppd w=10u l=11.4u b=0
xtop2 top1 vcmi vss rppd w=10u l=11.4u b=0
xmid1 vcmi mid1 vss rppd w=10u l=11.4u b=0
xmid2 mid1 mid2 vss rppd w=10u l=11.4u b=0
xmid3 mid2 vocm vss rppd w=10u l=11.4u b=0
xbot1 vocm bot1 vss rppd w=10u l=11.4u b=0
xbot2 bot1 bot2 vss rppd w=10u l=11.4u b=0
xbot3 bot2 bot3 vss rppd w=10u l=11.4u b=0
xbot4 bot3 bot4 vss rppd w=10u l=11.4u b=0
xbot5 bot4 vss vss rppd w=10u l=11.4u b=0

* DECOUPLING
xdecvcmi vcmi vss cap_cmim w=51.5u l=51.5u ; 4 pF, top-plate kicks
xdecvocm vocm vss cap_cmim w=36.4u l=36.4u ; 2 pF, CMFB refresh kicks

* WIRE ESTIMATES
cwvcmi vcmi vss 30f
cwvocm vocm vss 30f
.ends reference
