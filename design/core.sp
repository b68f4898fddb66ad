.subckt core vinp vinn vcmi vocm vbn vbnc vbp vbpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ cmfb1 cmfb1b cmfb2 cmfb2b outa_en outa_enb outb_en outb_enb clampb
+ outap outan outbp outbn sump sumn ota_inp ota_inn vcmfb ota_cmfb vdd vss

* LOOP PORTS
* Both loops stay open at the boundary so that the stability bench can break them without
* editing the netlist. The level above joins sump to ota_inn, sumn to ota_inp and vcmfb to ota_cmfb.

* SHARED AMPLIFIER
* The top plate that samples vinp drives the inverting input, so the flipped plate lands on otap
xota ota_inp ota_inn otap otan ota_cmfb vbn vbnc vbp vbpc vdd vss ota
xcmfb otap otan vcmfb vocm vbn cmfb1 cmfb1b cmfb2 cmfb2b vdd vss cmfb

* CHANNEL A
* Tracks on phi1, held on phi2
xcha vinp vinn sump sumn otap otan outap outan vcmi phi1 phi1b phi1e phi1eb phi2 phi2b outa_en outa_enb
+ clampb vdd vss channel

* CHANNEL B
xchb vinp vinn sump sumn otap otan outbp outbn vcmi phi2 phi2b phi2e phi2eb phi1 phi1b outb_en outb_enb
+ clampb vdd vss channel

.ends core
