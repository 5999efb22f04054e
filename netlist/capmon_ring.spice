* capmon ring oscillator
.subckt capmon_ring VDD VSS VBP VBN OUT

* filtered rail for the ring
* Edges of the clock generator bounce VDD, and through the output chain that pulled the
* ring onto subharmonics of the clock. 5 kOhm and 4.2 pF leave a seventh of the 50 MHz ripple.
* Only the VBP leg stays on VDD.
xr_rail VDD VDDR VSS sky130_fd_pr__res_high_po_0p35 l=4.5 $ about 5 kOhm, 65 mV at the ring's 13 uA
xmc_rail1 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decap, 0.84 pF
xmc_rail2 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decap, 0.84 pF
xmc_rail3 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decap, 0.84 pF
xmc_rail4 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decap, 0.84 pF
xmc_rail5 VSS VDDR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS decap, 0.84 pF

* leg from VBN, filtered twice into vn_ring
xmn_leg vp_filter VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about twice MN2 current; its length against MN2's l=8 sets the ring's gain at the fast corners
xmp_filter vp_filter vp_filter VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 6, diode for the first pole
xmp_copy vn_ring vp_filter VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 6, 1:1 copy
xmn_ring vn_ring vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 16, 2 unit diodes at Ib, 2 fingers of w=1

* leg from VBP, filtered twice into vp_ring
* The leg stays on VDD, to which the core references VBP.
xmp_leg vn_filter VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.66 l=4 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ copy of MP1, 2.6 um2 on VBP
xmn_filter vn_filter vn_filter VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 16, diode for the first pole
xmn_copy vp_ring vn_filter VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 16, 1:2 copy, two units, 2 fingers of w=1
xmp_ring vp_ring vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 8, 2 unit diodes at Ib, 2 fingers of w=1

* first-pole capacitors
* The gate lines vn_ring and vp_ring need no capacitor of their own because the
* 31 starve gates on each line set the second pole.
xc_vp_filter vp_filter VDDR sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc_vn_filter vn_filter VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* stage 1
xmp_starve1 top1 vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=7 ad=1.16 as=1.16 pd=4.32 ps=4.32 $ gm/ID 8, 7 starve units, 7 fingers of w=1
xmn_starve1 bottom1 vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=7 ad=1.16 as=1.16 pd=4.32 ps=4.32 $ gm/ID 16, 7 starve units, 7 fingers of w=1
xmp_a1 a1 a3 top1 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_a1 a1 a3 bottom1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_b1 b1 b3 top1 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_b1 b1 b3 bottom1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_latch_starve1 latch_top1 vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 8, latch starve, two units, 2 fingers of w=1
xmn_latch_starve1 latch_bottom1 vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 16, latch starve, two units, 2 fingers of w=1
xmp_latch_a1 b1 a1 latch_top1 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_latch_a1 b1 a1 latch_bottom1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_latch_b1 a1 b1 latch_top1 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_latch_b1 a1 b1 latch_bottom1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xc_a1 a1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.32 l=5.32 $ 60 fF, puts the ring near 10.8 MHz at tt, 7.5 MHz at ss_cold, 13.9 MHz at ff_hot and 7.9 MHz at ff, 1.98 V, -40 C, each 4.8% or more from 50/N MHz
xc_b1 b1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.32 l=5.32 $ 60 fF, puts the ring near 10.8 MHz at tt, 7.5 MHz at ss_cold, 13.9 MHz at ff_hot and 7.9 MHz at ff, 1.98 V, -40 C, each 4.8% or more from 50/N MHz

* stage 2
xmp_starve2 top2 vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=7 ad=1.16 as=1.16 pd=4.32 ps=4.32 $ gm/ID 8, 7 starve units, 7 fingers of w=1
xmn_starve2 bottom2 vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=7 ad=1.16 as=1.16 pd=4.32 ps=4.32 $ gm/ID 16, 7 starve units, 7 fingers of w=1
xmp_a2 a2 a1 top2 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_a2 a2 a1 bottom2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_b2 b2 b1 top2 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_b2 b2 b1 bottom2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_latch_starve2 latch_top2 vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 8, latch starve, two units, 2 fingers of w=1
xmn_latch_starve2 latch_bottom2 vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 16, latch starve, two units, 2 fingers of w=1
xmp_latch_a2 b2 a2 latch_top2 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_latch_a2 b2 a2 latch_bottom2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_latch_b2 a2 b2 latch_top2 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_latch_b2 a2 b2 latch_bottom2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xc_a2 a2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.32 l=5.32 $ 60 fF, puts the ring near 10.8 MHz at tt, 7.5 MHz at ss_cold, 13.9 MHz at ff_hot and 7.9 MHz at ff, 1.98 V, -40 C, each 4.8% or more from 50/N MHz
xc_b2 b2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.32 l=5.32 $ 60 fF, puts the ring near 10.8 MHz at tt, 7.5 MHz at ss_cold, 13.9 MHz at ff_hot and 7.9 MHz at ff, 1.98 V, -40 C, each 4.8% or more from 50/N MHz

* stage 3
xmp_starve3 top3 vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=7 ad=1.16 as=1.16 pd=4.32 ps=4.32 $ gm/ID 8, 7 starve units, 7 fingers of w=1
xmn_starve3 bottom3 vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=4 nf=7 ad=1.16 as=1.16 pd=4.32 ps=4.32 $ gm/ID 16, 7 starve units, 7 fingers of w=1
xmp_a3 a3 a2 top3 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_a3 a3 a2 bottom3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_b3 b3 b2 top3 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_b3 b3 b2 bottom3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_latch_starve3 latch_top3 vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 8, latch starve, two units, 2 fingers of w=1
xmn_latch_starve3 latch_bottom3 vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 16, latch starve, two units, 2 fingers of w=1
xmp_latch_a3 b3 a3 latch_top3 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_latch_a3 b3 a3 latch_bottom3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_latch_b3 a3 b3 latch_top3 VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_latch_b3 a3 b3 latch_bottom3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xc_a3 a3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.32 l=5.32 $ 60 fF, puts the ring near 10.8 MHz at tt, 7.5 MHz at ss_cold, 13.9 MHz at ff_hot and 7.9 MHz at ff, 1.98 V, -40 C, each 4.8% or more from 50/N MHz
xc_b3 b3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.32 l=5.32 $ 60 fF, puts the ring near 10.8 MHz at tt, 7.5 MHz at ss_cold, 13.9 MHz at ff_hot and 7.9 MHz at ff, 1.98 V, -40 C, each 4.8% or more from 50/N MHz

* starved first buffer stage
* The copy on b3 drives nothing and only balances the load on the two rings.
xmp_buffer_starve_a buffer_top_a vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 8, limits crowbar current, 2 fingers of w=1
xmn_buffer_starve_a buffer_bottom_a vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 16, limits crowbar current, 2 fingers of w=1
xmp_buffer_a buffer1 a3 buffer_top_a VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_buffer_a buffer1 a3 buffer_bottom_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmp_buffer_starve_b buffer_top_b vp_ring VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 8, limits crowbar current, 2 fingers of w=1
xmn_buffer_starve_b buffer_bottom_b vn_ring VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ gm/ID 16, limits crowbar current, 2 fingers of w=1
xmp_buffer_b spare1 b3 buffer_top_b VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xmn_buffer_b spare1 b3 buffer_bottom_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* output inverter chain
* It runs from the filtered rail too. On VDD the supply's bounce at the clock's edges pulled the
* ring onto 50/N MHz through this chain (diagnostic copies in the design notes); the route inside
* it, probably the first inverter's threshold and the shared starve lines, was not traced. OUT's high level is VDDR, about 65 mV under VDD at tt and
* 85 mV at ff_hot (the ring block's 13.4 and 16.9 uA at its 0.475 uA stand-in, times 5 kOhm, ring, signoff sim).
xmp_inv1 buffer2 buffer1 VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, long to cut crowbar on the slow input
xmn_inv1 buffer2 buffer1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, long to cut crowbar on the slow input
xmp_inv2 buffer3 buffer2 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic
xmn_inv2 buffer3 buffer2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xmp_inv3 OUT buffer3 VDDR VDDR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic, drives 20 fF
xmn_inv3 OUT buffer3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, drives 20 fF

* estimated wire loads
cw_vp_filter vp_filter VSS 5f
cw_vn_filter vn_filter VSS 5f
cw_vn_ring vn_ring VSS 5f
cw_vp_ring vp_ring VSS 5f
cw_a1 a1 VSS 2f
cw_b1 b1 VSS 2f
cw_top1 top1 VSS 1f
cw_bottom1 bottom1 VSS 1f
cw_latch_top1 latch_top1 VSS 1f
cw_latch_bottom1 latch_bottom1 VSS 1f
cw_a2 a2 VSS 2f
cw_b2 b2 VSS 2f
cw_top2 top2 VSS 1f
cw_bottom2 bottom2 VSS 1f
cw_latch_top2 latch_top2 VSS 1f
cw_latch_bottom2 latch_bottom2 VSS 1f
cw_a3 a3 VSS 2f
cw_b3 b3 VSS 2f
cw_top3 top3 VSS 1f
cw_bottom3 bottom3 VSS 1f
cw_latch_top3 latch_top3 VSS 1f
cw_latch_bottom3 latch_bottom3 VSS 1f
cw_buffer1 buffer1 VSS 2f
cw_spare1 spare1 VSS 2f
cw_buffer2 buffer2 VSS 2f
cw_buffer3 buffer3 VSS 2f
.ends capmon_ring
