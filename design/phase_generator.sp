.subckt phase_generator clk rst_n phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb hold_a hold_b
+ cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb vdd vss

* LOCAL GATES
.subckt inverter in out vdd vss wn=0.5u wp=1.2u ngn=1 ngp=1 len=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l={len} ng={ngn}
xp out in vdd vdd sg13_lv_pmos w={wp} l={len} ng={ngp}
.ends inverter

.subckt nand2 a b out vdd vss wn=1u wp=1u ngn=1 ngp=1
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends nand2

.subckt nor3 a b c out vdd vss wn=0.5u wp=3u ngp=1
xna out a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnc out c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpc out c mid2 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xpb mid2 b mid1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xpa mid1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends nor3

.subckt tgate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp a onb b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends tgate

* CLOCK AND RESET
xrst rst_n rst vdd vss inverter
xclkb clk clkb vdd vss inverter ; latch clocks only
xclkd clkb clkd vdd vss inverter

* ENABLE LATCH
* The kill gates stay disabled until the first clk low phase after release, so a release
* while clk is high cannot cut channel A's track phase short.
xenin rst_n enable_m clkb clkd vdd vss tgate ; minimum, static data
xenhold enable_fb enable_m clkd clkb vdd vss tgate
xennand enable_m rst_n enable_mb vdd vss nand2 wn=0.5u wp=0.5u
xenfb enable_mb enable_fb vdd vss inverter wn=0.3u wp=0.3u ; weak keeper
xenout enable_mb enable vdd vss inverter

* SELECT LATCH
* Slave of the divider. It copies the phi1 line while clk is low and holds it while clk is high,
* so the select reaching the kill gates has settled half a clk period before each rising edge.
xselin phi1 select_m clkb clkd vdd vss tgate
xselhold select_fb select_m clkd clkb vdd vss tgate
xselnand select_m rst_n select_b vdd vss nand2 wn=0.5u wp=0.5u
xselfb select_b select_fb vdd vss inverter wn=0.3u wp=0.3u ; weak keeper
xsela select_b select_a vdd vss inverter

* KILL GATES
* The two gates are identical and clk sits on the device next to the output, because their
* delay difference is the systematic skew between the channels. Select and enable are merged
* ahead of them to keep the stack at two devices, which sets most of the random skew.
xarma select_a enable arm_a_n vdd vss nand2 wn=1u wp=1u ; settled, not timed
xarmb select_b enable arm_b_n vdd vss nand2 wn=1u wp=1u
xarma_inv arm_a_n arm_a vdd vss inverter wn=1u wp=2u
xarmb_inv arm_b_n arm_b vdd vss inverter wn=1u wp=2u
xkilla clk arm_a kill_a_n vdd vss nand2 wn=6u wp=4u ngn=3 ngp=2 ; two-stack, random skew
xkillb clk arm_b kill_b_n vdd vss nand2 wn=6u wp=4u ngn=3 ngp=2
xkilla1 kill_a_n kill_a1 vdd vss inverter wn=0.5u wp=1.2u len=0.26u ; long for advance delay
xkillb1 kill_b_n kill_b1 vdd vss inverter wn=0.5u wp=1.2u len=0.26u
* The loop-opening phases trail the sampling edge by 3 ns to 5 ns. The output switches open on
* that edge, and their kick must be taken up by the closed hold loop before the summing nodes
* are released to the other channel.
xkillar kill_a1 kill_a1d vss rppd w=0.5u l=115u b=0 ; loop opening delay, 60 kohm
xkillbr kill_b1 kill_b1d vss rppd w=0.5u l=115u b=0
xkillac kill_a1d vss cap_cmim w=6.3u l=6.3u ; loop opening delay, 60 fF
xkillbc kill_b1d vss cap_cmim w=6.3u l=6.3u
xkilla2 kill_a1d kill_a2 vdd vss inverter wn=0.5u wp=1.2u len=0.26u
xkillb2 kill_b1d kill_b2 vdd vss inverter wn=0.5u wp=1.2u len=0.26u
xkilla3 kill_a2 kill_a vdd vss inverter wn=1u wp=2u ; drives latch NMOS
xkillb3 kill_b2 kill_b vdd vss inverter wn=1u wp=2u

* PHASE LATCH
* Master of the divider. Each main phase is held off by the other phase's predriver output through
* an rppd and NMOS-gate delay. The delay is most of the gap, because gate delays spread by more than
* the factor of two between ss_cold and ff_cold that the gap window allows. An NMOS gate takes
* little charge below its threshold, which is highest at the slow corners, so this delay spreads
* less than an rppd and MIM one. Taking it from the predriver rather than the line leaves two
* driver stages out of the gap.
xph1 kill_a vss phi2_fb state_1 vdd vss nor3 wn=1u wp=9u ngp=4 ; wide for the series stack
xph2 kill_b rst phi1_fb state_2 vdd vss nor3 wn=1u wp=9u ngp=4
xfb1r main_1n phi1_rc vss rppd w=0.5u l=22u b=0 ; gap delay, 12 kohm
xfb2r main_2n phi2_rc vss rppd w=0.5u l=22u b=0
xfb1c vss phi1_rc vss vss sg13_lv_nmos w=2u l=1.6u ng=1 ; gap delay, gate as capacitor
xfb2c vss phi2_rc vss vss sg13_lv_nmos w=2u l=1.6u ng=1
xfb1 phi1_rc phi1_fb vdd vss inverter wn=1u wp=2.5u ; switches near vdd/2
xfb2 phi2_rc phi2_fb vdd vss inverter wn=1u wp=2.5u

* ADVANCED PHASES
xe1 kill_a_n state_1 early_1n vdd vss nand2 wn=4u wp=8u ngn=2 ngp=4 ; drives sampling predriver
xe2 kill_b_n state_2 early_2n vdd vss nand2 wn=4u wp=8u ngn=2 ngp=4
xe1a early_1n early_1 vdd vss inverter wn=8u wp=12u ngn=4 ngp=6 ; fanout 4 to driver
xe2a early_2n early_2 vdd vss inverter wn=8u wp=12u ngn=4 ngp=6
xe1b early_1 phi1eb vdd vss inverter wn=12u wp=40u ngn=6 ngp=20 ; 0.45 pF in 100 ps
xe2b early_2 phi2eb vdd vss inverter wn=12u wp=40u ngn=6 ngp=20
xe1c early_1 early_1d vdd vss inverter wn=3u wp=7u ngn=1 ngp=3 ; fanout 4 to driver
xe2c early_2 early_2d vdd vss inverter wn=3u wp=7u ngn=1 ngp=3
xe1d early_1d phi1e vdd vss inverter wn=10u wp=26u ngn=5 ngp=13 ; 0.45 pF in 200 ps
xe2d early_2d phi2e vdd vss inverter wn=10u wp=26u ngn=5 ngp=13
xhb early_1d hold_b vdd vss inverter wn=0.5u wp=1.2u ; 70 fF load
xha early_2d hold_a vdd vss inverter wn=0.5u wp=1.2u

* MAIN PHASES
xm1a state_1 main_1n vdd vss inverter wn=4u wp=10u ngn=2 ngp=4 ; fanout 4 to driver
xm2a state_2 main_2n vdd vss inverter wn=4u wp=10u ngn=2 ngp=4
xm1b main_1n phi1 vdd vss inverter wn=16u wp=40u ngn=8 ngp=16 ; 0.65 pF in 200 ps at ss
xm2b main_2n phi2 vdd vss inverter wn=16u wp=40u ngn=8 ngp=16
xm1c main_1n main_1 vdd vss inverter wn=3u wp=7u ngn=1 ngp=3 ; fanout 4 to driver
xm2c main_2n main_2 vdd vss inverter wn=3u wp=7u ngn=1 ngp=3
xm1d main_1 phi1b vdd vss inverter wn=16u wp=40u ngn=8 ngp=16 ; 0.65 pF in 200 ps at ss
xm2d main_2 phi2b vdd vss inverter wn=16u wp=40u ngn=8 ngp=16

* OUTPUT SWITCH ENABLES
* Each channel's output switch follows that channel's advanced hold phase, and both are closed
* under reset so that the channel outputs start at the OTA output common mode at release.
* The active-low enable leads on both edges, as phi2eb does against phi2e. Otherwise the bottom-plate
* pull-down and the assist device of the bootstrap conduct together at turn-on and bleed the OTA output.
xoab early_2 rst vss outa_enb vdd vss nor3 wn=2u wp=16u ngp=4 ; edge as fast as phi2eb
xobb early_1 rst vss outb_enb vdd vss nor3 wn=2u wp=16u ngp=4
xoa outa_enb outa_en vdd vss inverter wn=2u wp=4u
xob outb_enb outb_en vdd vss inverter wn=2u wp=4u

* RESET CLAMP LINE
xclamp rst clampb vdd vss inverter wn=1u wp=2u ; four clamp gates, 10 fF

* CMFB PHASES
* The CMFB banks follow phi1 and phi2, but under reset they swap on every clk edge, because the
* divider is held then and a bank that is never refreshed lets the output common mode drift.
xcmclk clk cmfb_clkb vdd vss inverter
xcm1r rst cmfb_clkb cm1_reset vdd vss nand2
xcm1p rst_n phi1 cm1_run vdd vss nand2
xcm1 cm1_reset cm1_run cmfb1 vdd vss nand2 wn=1u wp=2u ; 10 tgate gates, 30 fF
xcm1b cmfb1 cmfb1b vdd vss inverter wn=1u wp=2u
xcm2r rst clk cm2_reset vdd vss nand2
xcm2p rst_n phi2 cm2_run vdd vss nand2
xcm2 cm2_reset cm2_run cmfb2 vdd vss nand2 wn=1u wp=2u
xcm2b cmfb2 cmfb2b vdd vss inverter wn=1u wp=2u

* WIRE ESTIMATES
cw_clk clk vss 10f
cw_clkb clkb vss 3f
cw_clkd clkd vss 3f
cw_arma arm_a vss 3f
cw_armb arm_b vss 3f
cw_enable enable vss 3f
cw_killa kill_a_n vss 3f
cw_killb kill_b_n vss 3f
cw_state1 state_1 vss 3f
cw_state2 state_2 vss 3f
cw_early1 early_1 vss 3f
cw_early2 early_2 vss 3f
cw_phi1 phi1 vss 50f
cw_phi1b phi1b vss 50f
cw_phi1e phi1e vss 50f
cw_phi1eb phi1eb vss 50f
cw_phi2 phi2 vss 50f
cw_phi2b phi2b vss 50f
cw_phi2e phi2e vss 50f
cw_phi2eb phi2eb vss 50f
cw_holda hold_a vss 20f
cw_holdb hold_b vss 20f
cw_outa_en outa_en vss 20f
cw_outa_enb outa_enb vss 20f
cw_outb_en outb_en vss 20f
cw_outb_enb outb_enb vss 20f
cw_clampb clampb vss 20f
cw_cmfb1 cmfb1 vss 20f
cw_cmfb1b cmfb1b vss 20f
cw_cmfb2 cmfb2 vss 20f
cw_cmfb2b cmfb2b vss 20f

.ends phase_generator
