.subckt cmfb outp outn vcmfb vocm vbn phi1 phi1b phi2 phi2b vdd vss

* SENSING CAPACITORS
xccp outp vcmfb cap_cmim w=11.5u l=11.5u ; 200 fF
xccn outn vcmfb cap_cmim w=11.5u l=11.5u

* BANK A
* Charged on phi1 and placed across the sensing capacitors on phi2
xcrap topap botap cap_cmim w=11.5u l=11.5u ; 200 fF, refresh ratio 0.5 for a fast start after reset
xcran topan botan cap_cmim w=11.5u l=11.5u
xsap1 topap vocm phi1 phi1b vdd vss cmfb_gate
xsan1 topan vocm phi1 phi1b vdd vss cmfb_gate
xsap2 botap vbn phi1 phi1b vdd vss cmfb_gate
xsan2 botan vbn phi1 phi1b vdd vss cmfb_gate
xsap3 topap outp phi2 phi2b vdd vss cmfb_gate
xsan3 topan outn phi2 phi2b vdd vss cmfb_gate
xsap4 botap vcmfb phi2 phi2b vdd vss cmfb_gate
xsan4 botan vcmfb phi2 phi2b vdd vss cmfb_gate

* BANK B
xcrbp topbp botbp cap_cmim w=11.5u l=11.5u
xcrbn topbn botbn cap_cmim w=11.5u l=11.5u
xsbp1 topbp vocm phi2 phi2b vdd vss cmfb_gate
xsbn1 topbn vocm phi2 phi2b vdd vss cmfb_gate
xsbp2 botbp vbn phi2 phi2b vdd vss cmfb_gate
xsbn2 botbn vbn phi2 phi2b vdd vss cmfb_gate
xsbp3 topbp outp phi1 phi1b vdd vss cmfb_gate
xsbn3 topbn outn phi1 phi1b vdd vss cmfb_gate
xsbp4 botbp vcmfb phi1 phi1b vdd vss cmfb_gate
xsbn4 botbn vcmfb phi1 phi1b vdd vss cmfb_gate

.ends cmfb

* TRANSMISSION GATE
.subckt cmfb_gate a b en enb vdd vss
xn a en b vss sg13_lv_nmos w=1u l=0.13u ng=1
xp a enb b vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends cmfb_gate
