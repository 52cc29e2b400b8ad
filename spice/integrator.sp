* integrator: one OTA, the two capacitor banks, the banks' estimated loads and the loop probes

* The probe sources are wires unless a bench sets their AC values (stab bench, Middlebrook's
* double injection). Each voltage source has its + terminal on the driver's side, and each
* current source injects on the network's side.
* dm_v, dm_i: differential injection at the OTA outputs into the feedback network
* cm_v, cm_i: injection at the cmo-cmi join of the common-mode loop
* out_cm_v, out_cm_i: common-mode injection at the OTA outputs, both sides in phase
.subckt integrator inp inn outp outn vcm ib b0 b1 b2 b3 rst pd_a pdb_a vlead vdda vssa
+ params: dm_v=0 dm_i=0 cm_v=0 cm_i=0 out_cm_v=0 out_cm_i=0

xota inp inn op on vcm ib cmo cmi pd_a pdb_a vdda vssa ota

* output probes: differential and common mode
vdmp op outp dc 0 ac {dm_v + out_cm_v}
vdmn on outn dc 0 ac {-dm_v + out_cm_v}
idmp vssa outp dc 0 ac {dm_i + out_cm_i}
idmn vssa outn dc 0 ac {-dm_i + out_cm_i}

* common-mode loop probe
vcm_probe cmo cmi dc 0 ac {cm_v}
icm_probe vssa cmi dc 0 ac {cm_i}

* feedback capacitors: outp closes onto inn, outn onto inp
xcapp outp inn b0 b1 b2 b3 rst vlead vssa intcap
xcapn outn inp b0 b1 b2 b3 rst vlead vssa intcap

* estimated loads of the parts not drawn: the capacitor banks and the wiring between cells.
* Each bank's MIM bottom plates sit on its out pin, the OTA output (about 2% of 3.4 pF), with
* the routing from the OTA to the banks; the inputs carry the routing from the banks' switch
* side only. The OTA's own wiring is in its extraction (signoff/cascodeladder.toml, [[cell]] ota).
cwire_outp outp vssa 70f
cwire_outn outn vssa 70f
cwire_inp inp vssa 20f
cwire_inn inn vssa 20f
.ends integrator
