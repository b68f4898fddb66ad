* Bench-side models shared by the benches

* SENSOR BUFFER
* Differential source around 0.60 V behind 200 ohm per side; sig is the differential input in volts
.subckt sensor_buffer sig outp outn vcm=0.6
ebufp srcp 0 vol='vcm + 0.5*v(sig)'
ebufn srcn 0 vol='vcm - 0.5*v(sig)'
rsrcp srcp outp 200
rsrcn srcn outn 200
.ends sensor_buffer

* CLOCK SOURCE
* 200 ps edges behind 100 ohm, the output impedance of the clock distribution buffer
.subckt clock_source clk period=50n delay=0
vpulse src 0 pulse(0 {vdd} {delay} 200p 200p {period/2-200p} {period})
rsrc src clk 100
.ends clock_source

* RESET SOURCE
* Low at start, released at trelease with a 200 ps edge behind 100 ohm
.subckt reset_source rst_n trelease=20n
vpwl src 0 pwl(0 0 {trelease} 0 {trelease+200p} {vdd})
rsrc src rst_n 100
.ends reset_source

* REFERENCE CURRENT
* 10 uA sourced into the pin, 10 Mohm source resistance and 0.5 pF of pin and wiring
.subckt iref_source iout vdd
iref vdd iout 10u
rout vdd iout 10meg
cpin iout 0 0.5p
.ends iref_source

* SUB-ADC LOAD
* 0.5 pF of kit MIM per side, 18.2 um square
.subckt adc_load outp outn vss
xcp outp vss cap_cmim w=18.2u l=18.2u
xcn outn vss cap_cmim w=18.2u l=18.2u
.ends adc_load
