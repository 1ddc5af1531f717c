* ------------------------------------------------------------------------------
* clockgen.sp : two-phase clock generator with retiming flops
* ------------------------------------------------------------------------------
* Junction areas of every sg13_hv device are computed by the kit subcircuit
* from ng (as, ad, ps, pd left at zero).

.subckt clockgen clk en rst_in pre_in p1 p1b p2 p2b p1e p2e rst rstb pre preb clkd dvdd avdd avss

* ------------------------------------------------------------------------------
* Enable and input gate
* ------------------------------------------------------------------------------
* enable buffer
xmp_enb    enb     en      avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_enb    enb     en      avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_enp    enp     enb     avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_enp    enp     enb     avss    avss  sg13_hv_nmos w=1u    l=0.45u ng=1

* The stacked enable device sits on the output side of the NAND and on the
* supply side of the NOR. The inner node then only meets the rail that the
* clock device already ties it to, so clk toggling draws no supply current in
* power-down.
xmp_na1    clk_nand clk    avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmp_na2    clk_nand enp    avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_na1    clk_nand enp    nand_s  avss  sg13_hv_nmos w=2u    l=0.45u ng=1
xmn_na2    nand_s  clk     avss    avss  sg13_hv_nmos w=2u    l=0.45u ng=1

xmp_no1    nor_s   enb     avdd    avdd  sg13_hv_pmos w=4u    l=0.4u  ng=1
xmp_no2    clk_nor clk     nor_s   avdd  sg13_hv_pmos w=4u    l=0.4u  ng=1
xmn_no1    clk_nor clk     avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_no2    clk_nor enb     avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* phase 1 request, high while clk is high or en is low
xmp_req1   req1    clk_nor avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_req1   req1    clk_nor avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* Non-overlap latch
* ------------------------------------------------------------------------------
* Each NOR waits for the other phase output itself, so the gap includes the
* full delay of the opposite driver.
xmp_l1a    l1_s    p2      avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmp_l1b    p1_nor  req1    l1_s    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_l1a    p1_nor  req1    avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_l1b    p1_nor  p2      avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

xmp_l2a    l2_s    p1      avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmp_l2b    p2_nor  clk_nand l2_s   avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_l2a    p2_nor  clk_nand avss   avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_l2b    p2_nor  p1      avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* Phase 1 chain
* ------------------------------------------------------------------------------
* buffer
xmp_1a     p1_n1   p1_nor  avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_1a     p1_n1   p1_nor  avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_1b     p1_n2   p1_n1   avdd    avdd  sg13_hv_pmos w=3u    l=0.4u  ng=1
xmn_1b     p1_n2   p1_n1   avss    avss  sg13_hv_nmos w=1.5u  l=0.45u ng=1

* early driver
xmp_1e1    p1e_drv p1_n2   avdd    avdd  sg13_hv_pmos w=4u    l=0.4u  ng=1
xmn_1e1    p1e_drv p1_n2   avss    avss  sg13_hv_nmos w=2u    l=0.45u ng=1
xmp_1e2    p1e     p1e_drv avdd    avdd  sg13_hv_pmos w=20u   l=0.4u  ng=4   $ 1 pF edge under 1.5 ns at slow
xmn_1e2    p1e     p1e_drv avss    avss  sg13_hv_nmos w=8u    l=0.45u ng=2

* lead delay
xr_1       p1_n2   p1_rc   avss          rppd         w=0.5u  l=70u   $ keeps the gap above 2 ns at ff with bcs passives
xc_1       p1_rc   avss                  cap_cmim     w=5.77u l=5.77u
xmp_1c     p1_lb   p1_rc   avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_1c     p1_lb   p1_rc   avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_1d     p1_lt   p1_lb   avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_1d     p1_lt   p1_lb   avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* main and complement drivers
xmp_1p1    p1_drv  p1_lt   avdd    avdd  sg13_hv_pmos w=5u    l=0.4u  ng=1
xmn_1p1    p1_drv  p1_lt   avss    avss  sg13_hv_nmos w=2.5u  l=0.45u ng=1
xmp_1p2    p1      p1_drv  avdd    avdd  sg13_hv_pmos w=28u   l=0.4u  ng=8   $ 1.5 pF edge under 1.5 ns at slow
xmn_1p2    p1      p1_drv  avss    avss  sg13_hv_nmos w=12u   l=0.45u ng=4
xmp_1q1    p1b_drv p1_lb   avdd    avdd  sg13_hv_pmos w=5u    l=0.4u  ng=1
xmn_1q1    p1b_drv p1_lb   avss    avss  sg13_hv_nmos w=2.5u  l=0.45u ng=1
xmp_1q2    p1b     p1b_drv avdd    avdd  sg13_hv_pmos w=28u   l=0.4u  ng=8
xmn_1q2    p1b     p1b_drv avss    avss  sg13_hv_nmos w=12u   l=0.45u ng=4

* ------------------------------------------------------------------------------
* Phase 2 chain
* ------------------------------------------------------------------------------
* buffer
xmp_2a     p2_n1   p2_nor  avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_2a     p2_n1   p2_nor  avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_2b     p2_n2   p2_n1   avdd    avdd  sg13_hv_pmos w=3u    l=0.4u  ng=1
xmn_2b     p2_n2   p2_n1   avss    avss  sg13_hv_nmos w=1.5u  l=0.45u ng=1

* early driver
xmp_2e1    p2e_drv p2_n2   avdd    avdd  sg13_hv_pmos w=4u    l=0.4u  ng=1
xmn_2e1    p2e_drv p2_n2   avss    avss  sg13_hv_nmos w=2u    l=0.45u ng=1
xmp_2e2    p2e     p2e_drv avdd    avdd  sg13_hv_pmos w=20u   l=0.4u  ng=4
xmn_2e2    p2e     p2e_drv avss    avss  sg13_hv_nmos w=8u    l=0.45u ng=2

* lead delay
xr_2       p2_n2   p2_rc   avss          rppd         w=0.5u  l=70u
xc_2       p2_rc   avss                  cap_cmim     w=5.77u l=5.77u
xmp_2c     p2_lb   p2_rc   avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_2c     p2_lb   p2_rc   avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_2d     p2_lt   p2_lb   avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_2d     p2_lt   p2_lb   avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* main and complement drivers
xmp_2p1    p2_drv  p2_lt   avdd    avdd  sg13_hv_pmos w=5u    l=0.4u  ng=1
xmn_2p1    p2_drv  p2_lt   avss    avss  sg13_hv_nmos w=2.5u  l=0.45u ng=1
xmp_2p2    p2      p2_drv  avdd    avdd  sg13_hv_pmos w=28u   l=0.4u  ng=8
xmn_2p2    p2      p2_drv  avss    avss  sg13_hv_nmos w=12u   l=0.45u ng=4
xmp_2q1    p2b_drv p2_lb   avdd    avdd  sg13_hv_pmos w=5u    l=0.4u  ng=1
xmn_2q1    p2b_drv p2_lb   avss    avss  sg13_hv_nmos w=2.5u  l=0.45u ng=1
xmp_2q2    p2b     p2b_drv avdd    avdd  sg13_hv_pmos w=28u   l=0.4u  ng=8
xmn_2q2    p2b     p2b_drv avss    avss  sg13_hv_nmos w=12u   l=0.45u ng=4

* ------------------------------------------------------------------------------
* Sequencer clock copy
* ------------------------------------------------------------------------------
* The gate swings to AVDD, which turns the DVDD PMOS hard off when high.
xmp_cd     clkd    clk_nand dvdd   dvdd  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ |Vgs| is only DVDD
xmn_cd     clkd    clk_nand avss   avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* Flop clock
* ------------------------------------------------------------------------------
* Taken from the phase 1 chain so that the flops capture only after phase 2
* has fallen. It rests low while en is low, so it draws nothing in power-down.
xmp_fcb    fclk_b  p1_n2   avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_fcb    fclk_b  p1_n2   avss    avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_fc     fclk    fclk_b  avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_fc     fclk    fclk_b  avss    avss  sg13_hv_nmos w=1u    l=0.45u ng=1

* ------------------------------------------------------------------------------
* Reset retiming flop
* ------------------------------------------------------------------------------
* master, transparent while fclk is low, cleared by enb
xmn_rt1    rst_in  fclk_b  rst_m1  avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_rt1    rst_in  fclk    rst_m1  avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmp_rm1    rst_ms  enb     avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmp_rm2    rst_m2  rst_m1  rst_ms  avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_rm1    rst_m2  rst_m1  avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_rm2    rst_m2  enb     avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_rm3    rst_m3  rst_m2  avdd    avdd  sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xmn_rm3    rst_m3  rst_m2  avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_rt2    rst_m3  fclk    rst_m1  avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_rt2    rst_m3  fclk_b  rst_m1  avdd  sg13_hv_pmos w=0.5u  l=0.4u  ng=1

* slave, transparent while fclk is high, set by enp low
xmn_rt3    rst_m2  fclk    rst_s1  avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_rt3    rst_m2  fclk_b  rst_s1  avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmp_rs1    rst_q   rst_s1  avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmp_rs2    rst_q   enp     avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_rs1    rst_q   rst_s1  rst_ss  avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmn_rs2    rst_ss  enp     avss    avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_rs3    rst_s3  rst_q   avdd    avdd  sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xmn_rs3    rst_s3  rst_q   avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_rt4    rst_s3  fclk_b  rst_s1  avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_rt4    rst_s3  fclk    rst_s1  avdd  sg13_hv_pmos w=0.5u  l=0.4u  ng=1

* output drivers
xmp_ro1    rst_qb  rst_q   avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_ro1    rst_qb  rst_q   avss    avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_ro2    rst     rst_qb  avdd    avdd  sg13_hv_pmos w=8u    l=0.4u  ng=2   $ 0.5 pF edge under 1.5 ns at slow
xmn_ro2    rst     rst_qb  avss    avss  sg13_hv_nmos w=3u    l=0.45u ng=1
xmp_ro3    rst_qd  rst_qb  avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_ro3    rst_qd  rst_qb  avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_ro4    rstb    rst_qd  avdd    avdd  sg13_hv_pmos w=8u    l=0.4u  ng=2
xmn_ro4    rstb    rst_qd  avss    avss  sg13_hv_nmos w=3u    l=0.45u ng=1

* ------------------------------------------------------------------------------
* Precharge retiming flop
* ------------------------------------------------------------------------------
* master
xmn_pt1    pre_in  fclk_b  pre_m1  avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_pt1    pre_in  fclk    pre_m1  avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmp_pm1    pre_ms  enb     avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmp_pm2    pre_m2  pre_m1  pre_ms  avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_pm1    pre_m2  pre_m1  avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_pm2    pre_m2  enb     avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_pm3    pre_m3  pre_m2  avdd    avdd  sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xmn_pm3    pre_m3  pre_m2  avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_pt2    pre_m3  fclk    pre_m1  avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_pt2    pre_m3  fclk_b  pre_m1  avdd  sg13_hv_pmos w=0.5u  l=0.4u  ng=1

* slave
xmn_pt3    pre_m2  fclk    pre_s1  avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_pt3    pre_m2  fclk_b  pre_s1  avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmp_ps1    pre_q   pre_s1  avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmp_ps2    pre_q   enp     avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_ps1    pre_q   pre_s1  pre_ss  avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmn_ps2    pre_ss  enp     avss    avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_ps3    pre_s3  pre_q   avdd    avdd  sg13_hv_pmos w=0.5u  l=0.4u  ng=1
xmn_ps3    pre_s3  pre_q   avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmn_pt4    pre_s3  fclk_b  pre_s1  avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_pt4    pre_s3  fclk    pre_s1  avdd  sg13_hv_pmos w=0.5u  l=0.4u  ng=1

* output drivers
xmp_po1    pre_qb  pre_q   avdd    avdd  sg13_hv_pmos w=2u    l=0.4u  ng=1
xmn_po1    pre_qb  pre_q   avss    avss  sg13_hv_nmos w=1u    l=0.45u ng=1
xmp_po2    pre     pre_qb  avdd    avdd  sg13_hv_pmos w=8u    l=0.4u  ng=2
xmn_po2    pre     pre_qb  avss    avss  sg13_hv_nmos w=3u    l=0.45u ng=1
xmp_po3    pre_qd  pre_qb  avdd    avdd  sg13_hv_pmos w=1u    l=0.4u  ng=1
xmn_po3    pre_qd  pre_qb  avss    avss  sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmp_po4    preb    pre_qd  avdd    avdd  sg13_hv_pmos w=8u    l=0.4u  ng=2
xmn_po4    preb    pre_qd  avss    avss  sg13_hv_nmos w=3u    l=0.45u ng=1

.ends clockgen
