* the macro with its sequencer: clock, reset and pd from the bench
* clock, reset and pd through 50 ohm, with real edges
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 {vddd} {t_pd} {vddd} {t_pd + 1n} 0)
rpd pd_src pd 50
rhalf_top vddd halfd 1meg
rhalf_bottom halfd 0 1meg

xseq clk rst_n pd short0 short1 short2 short3 short4 short5 ready vddd 0 wake_seq_cosim vddd={vddd}
cready ready 0 10f
.include dut.inc

.save v(outp) v(outn) v(pd) v(halfd) v(ready) v(short0) v(short5) v(vdda) v(vdda_src) i(vvdda) v(vcm) v(xdut.vlead)
