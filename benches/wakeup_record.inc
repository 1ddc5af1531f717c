* ------------------------------------------------------------------------------
* wakeup_record.inc : wake-up transient and its record for benches/wakeup.py
* ------------------------------------------------------------------------------

save v(clk) v(en) v(xdut.rst) v(ready) v(xdut.pre_d) v(xdut.rst_d)
+ v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.o4p) v(xdut.o4n) v(outp) v(outn)
+ @n.xdut.xbias.xm11.nsg13_hv_nmos[ids] @n.xdut.xbias.xm12.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xm13.nsg13_hv_nmos[ids] @n.xdut.xbias.xm14.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xm15.nsg13_hv_nmos[ids]
tran 5n $&stop_s 0 5n uic

* ------------------------------------------------------------------------------
* Common mode of every stage, current of every op-amp mirror
* ------------------------------------------------------------------------------
* The mirror outputs carry the op-amps' bias, so the charge that the end of
* precharge dumps onto each op-amp's bias line shows in their current.
let clk = v(clk)
let en = v(en)
let rst = v(xdut.rst)
let ready = v(ready)
let sequencer_pre = v(xdut.pre_d)
let sequencer_rst = v(xdut.rst_d)
let cm1 = (v(xdut.o1p) + v(xdut.o1n))/2
let cm2 = (v(xdut.o2p) + v(xdut.o2n))/2
let cm3 = (v(xdut.o3p) + v(xdut.o3n))/2
let cm4 = (v(xdut.o4p) + v(xdut.o4n))/2
let cm5 = (v(outp) + v(outn))/2
let bias1 = @n.xdut.xbias.xm11.nsg13_hv_nmos[ids]
let bias2 = @n.xdut.xbias.xm12.nsg13_hv_nmos[ids]
let bias3 = @n.xdut.xbias.xm13.nsg13_hv_nmos[ids]
let bias4 = @n.xdut.xbias.xm14.nsg13_hv_nmos[ids]
let bias5 = @n.xdut.xbias.xm15.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt clk en rst ready sequencer_pre sequencer_rst cm1 cm2 cm3 cm4 cm5 bias1 bias2 bias3 bias4 bias5
