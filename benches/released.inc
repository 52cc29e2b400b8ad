* controls held released: powered up, every integrator free
vpd pd 0 dc 0
vshort0 short0 0 dc 0
vshort1 short1 0 dc 0
vshort2 short2 0 dc 0
vshort3 short3 0 dc 0
vshort4 short4 0 dc 0
vshort5 short5 0 dc 0
.include dut.inc
