* Hold-state ties on the core, shared by the stability and noise benches

* DC TIES
* Bench-only, noiseless paths for the nodes that only capacitors define. They are open (1e15 ohm)
* in the transient, and the deck then sets the tie sources from it and closes them, so that the
* operating point lands on the transient's voltages. Gate and junction leakage would move a node
* held through 1 Tohm by volts, so the hold loop gets 10 Mohm resistor pairs, which also keep it
* closed at DC, and the boosted gates 1 Mohm. Both are far above the capacitors' impedance at 100 kHz.
* Every tied name inside the core is written through the core instance at the deck's top level, so
* that it follows the renaming of an extracted core.
rfeedp xcore.xchb.bottomp xcore.xchb.topp 1e15 noisy=0
rfeedn xcore.xchb.bottomn xcore.xchb.topn 1e15 noisy=0
rtiep xcore.xchb.topp tiep 1e15 noisy=0
rtien xcore.xchb.topn tien 1e15 noisy=0
vtiep tiep 0 dc 0
vtien tien 0 dc 0
rsensep xcore.otap vcmfb 1e15 noisy=0
rsensen xcore.otan vcmfb 1e15 noisy=0
rtiecm vcmfb tiecm 1e15 noisy=0
vtiecm tiecm 0 dc 0
rtie1 xcore.xchb.xflipp.top tie1 1e15 noisy=0
rtie2 xcore.xchb.xflipn.top tie2 1e15 noisy=0
rtie3 xcore.xchb.xoutputp.top tie3 1e15 noisy=0
rtie4 xcore.xchb.xoutputn.top tie4 1e15 noisy=0
rtie5 xcore.xcha.xinputp.top tie5 1e15 noisy=0
rtie6 xcore.xcha.xinputn.top tie6 1e15 noisy=0
rtie7 outap tie7 1e15 noisy=0
rtie8 outan tie8 1e15 noisy=0
vtie1 tie1 0 dc 0
vtie2 tie2 0 dc 0
vtie3 tie3 0 dc 0
vtie4 tie4 0 dc 0
vtie5 tie5 0 dc 0
vtie6 tie6 0 dc 0
vtie7 tie7 0 dc 0
vtie8 tie8 0 dc 0
