* ------------------------------------------------------------------------------
* hoyda_core.sp   whole Hoyda core: corrector, line, loop, phases, lane
* ------------------------------------------------------------------------------

.subckt hoyda_core
+ fclk dcc_en loop_en preset
+ h1_1 h1_2 h1_3 h1_4 h1_5 h1_6 h1_7 h1_8 h1_9 h1_10 h1_11 h1_12 h1_13 h1_14
+ h2_1 h2_2 h2_3 h2_4 h2_5 h2_6 h2_7 h2_8 h2_9 h2_10 h2_11 h2_12 h2_13 h2_14
+ h3_1 h3_2 h3_3 h3_4 h3_5 h3_6 h3_7 h3_8 h3_9 h3_10 h3_11 h3_12 h3_13 h3_14
+ h4_1 h4_2 h4_3 h4_4 h4_5 h4_6 h4_7 h4_8 h4_9 h4_10 h4_11 h4_12 h4_13 h4_14
+ h5_1 h5_2 h5_3 h5_4 h5_5 h5_6 h5_7 h5_8 h5_9 h5_10 h5_11 h5_12 h5_13 h5_14
+ h6_1 h6_2 h6_3 h6_4 h6_5 h6_6 h6_7 h6_8 h6_9 h6_10 h6_11 h6_12 h6_13 h6_14
+ h7_1 h7_2 h7_3 h7_4 h7_5 h7_6 h7_7 h7_8 h7_9 h7_10 h7_11 h7_12 h7_13 h7_14
+ h8_1 h8_2 h8_3 h8_4 h8_5 h8_6 h8_7 h8_8 h8_9 h8_10 h8_11 h8_12 h8_13 h8_14
+ code0 code1 code2 code3 code4 code5 code6 phase0 phase1 phase2 phase3 phase4 phase5
+ phase6 phase7 pi_out s0 s1 s2 s3 s4 s5 s6 s7 s8
+ w_early w_late vc_min vc_low vc_high vc_max lost clk_div vdd_dcc vdd_line vdd_buf vdd_pump
+ vdd_div vdd_pi vdd_aux vss

* corrector
xinbuf  fclk bclk bclkb vdd_dcc vss inbuf
xdcc    bclk bclkb dcc_en rclk vdd_dcc vss dcc_asmd

* delay line
xline   rclk tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl vdd_line vss
+ h1_1 h1_2 h1_3 h1_4 h1_5 h1_6 h1_7 h1_8 h1_9 h1_10 h1_11 h1_12 h1_13 h1_14
+ h2_1 h2_2 h2_3 h2_4 h2_5 h2_6 h2_7 h2_8 h2_9 h2_10 h2_11 h2_12 h2_13 h2_14
+ h3_1 h3_2 h3_3 h3_4 h3_5 h3_6 h3_7 h3_8 h3_9 h3_10 h3_11 h3_12 h3_13 h3_14
+ h4_1 h4_2 h4_3 h4_4 h4_5 h4_6 h4_7 h4_8 h4_9 h4_10 h4_11 h4_12 h4_13 h4_14
+ h5_1 h5_2 h5_3 h5_4 h5_5 h5_6 h5_7 h5_8 h5_9 h5_10 h5_11 h5_12 h5_13 h5_14
+ h6_1 h6_2 h6_3 h6_4 h6_5 h6_6 h6_7 h6_8 h6_9 h6_10 h6_11 h6_12 h6_13 h6_14
+ h7_1 h7_2 h7_3 h7_4 h7_5 h7_6 h7_7 h7_8 h7_9 h7_10 h7_11 h7_12 h7_13 h7_14
+ h8_1 h8_2 h8_3 h8_4 h8_5 h8_6 h8_7 h8_8 h8_9 h8_10 h8_11 h8_12 h8_13 h8_14
+ delay_line

* phases, wires and lane loads
xpb0    tap8 pnear0 vdd_buf vss phase_buffer
xpb1    tap5 pnear1 vdd_buf vss phase_buffer
xpb2    tap2 pnear2 vdd_buf vss phase_buffer
xpb3    tap7 pnear3 vdd_buf vss phase_buffer
xpb4    tap4 pnear4 vdd_buf vss phase_buffer
xpb5    tap1 pnear5 vdd_buf vss phase_buffer
xpb6    tap6 pnear6 vdd_buf vss phase_buffer
xpb7    tap3 pnear7 vdd_buf vss phase_buffer
xwire0  pnear0 phase0 vss dist_wire
xwire1  pnear1 phase1 vss dist_wire
xwire2  pnear2 phase2 vss dist_wire
xwire3  pnear3 phase3 vss dist_wire
xwire4  pnear4 phase4 vss dist_wire
xwire5  pnear5 phase5 vss dist_wire
xwire6  pnear6 phase6 vss dist_wire
xwire7  pnear7 phase7 vss dist_wire
xload0a phase0 vdd_aux vss pi_load
xload0b phase0 vdd_aux vss pi_load
xload0c phase0 vdd_aux vss pi_load
xload1a phase1 vdd_aux vss pi_load
xload1b phase1 vdd_aux vss pi_load
xload1c phase1 vdd_aux vss pi_load
xload2a phase2 vdd_aux vss pi_load
xload2b phase2 vdd_aux vss pi_load
xload2c phase2 vdd_aux vss pi_load
xload3a phase3 vdd_aux vss pi_load
xload3b phase3 vdd_aux vss pi_load
xload3c phase3 vdd_aux vss pi_load
xload4a phase4 vdd_aux vss pi_load
xload4b phase4 vdd_aux vss pi_load
xload4c phase4 vdd_aux vss pi_load
xload5a phase5 vdd_aux vss pi_load
xload5b phase5 vdd_aux vss pi_load
xload5c phase5 vdd_aux vss pi_load
xload6a phase6 vdd_aux vss pi_load
xload6b phase6 vdd_aux vss pi_load
xload6c phase6 vdd_aux vss pi_load
xload7a phase7 vdd_aux vss pi_load
xload7b phase7 vdd_aux vss pi_load
xload7c phase7 vdd_aux vss pi_load
xpi     phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 code0 code1 code2 code3 code4 code5 code6 pi_out vdd_pi vss interpolator

* detector and pump
* ref and fb each drive the detector and a window delay and nothing else, so the two
* buffers carry the same load. The samplers and the start gate take clk, a third buffer
* of tap 0.
xdbref  tap0 ref vdd_pump vss detector_buffer
xdbfb   tap8 fb vdd_pump vss detector_buffer
xdbclk  tap0 clk vdd_pump vss detector_buffer
xpfd    ref fb clk loop_en up upb dn dnb vdd_pump vss pfd
xiref   rclk ibias vdd_pump vss pump_reference
xcp     up upb dn dnb ibias preset vctrl vdd_pump vss charge_pump

* samplers on clk, lock window from ref and fb
xs0     tap0 clk s0 vdd_aux vss sampler
xs1     tap1 clk s1 vdd_aux vss sampler
xs2     tap2 clk s2 vdd_aux vss sampler
xs3     tap3 clk s3 vdd_aux vss sampler
xs4     tap4 clk s4 vdd_aux vss sampler
xs5     tap5 clk s5 vdd_aux vss sampler
xs6     tap6 clk s6 vdd_aux vss sampler
xs7     tap7 clk s7 vdd_aux vss sampler
xs8     tap8 clk s8 vdd_aux vss sampler
xwref   ref ref_early ref_mid ref_late vdd_aux vss window_delay
xwfb    fb fb_early fb_mid fb_late vdd_aux vss window_delay
xwe     fb_mid ref_early w_early vdd_aux vss sampler
xwl     fb_mid ref_late w_late vdd_aux vss sampler

* monitors and divider
xmon    vctrl clk_div vc_min vc_low vc_high vc_max vdd_aux vss vc_monitor
xloss   rclk lost vdd_aux vss clock_loss
xdiv1   rclk div2 div2b vdd_div vss tspc_div2
xdiv2   div2 div4 div4b vdd_div vss tspc_div2
xdiv3   div4 clk_div clk_divb vdd_div vss tspc_div2

* local nets
c_bclk       bclk       vss {0.15f*wscale}
c_bclkb      bclkb      vss {0.15f*wscale}
c_rclk       rclk       vss {0.15f*wscale}
c_tap0       tap0       vss {0.15f*wscale}
c_tap1       tap1       vss {0.15f*wscale}
c_tap2       tap2       vss {0.15f*wscale}
c_tap3       tap3       vss {0.15f*wscale}
c_tap4       tap4       vss {0.15f*wscale}
c_tap5       tap5       vss {0.15f*wscale}
c_tap6       tap6       vss {0.15f*wscale}
c_tap7       tap7       vss {0.15f*wscale}
c_tap8       tap8       vss {0.15f*wscale}
c_pnear0     pnear0     vss {0.15f*wscale}
c_pnear1     pnear1     vss {0.15f*wscale}
c_pnear2     pnear2     vss {0.15f*wscale}
c_pnear3     pnear3     vss {0.15f*wscale}
c_pnear4     pnear4     vss {0.15f*wscale}
c_pnear5     pnear5     vss {0.15f*wscale}
c_pnear6     pnear6     vss {0.15f*wscale}
c_pnear7     pnear7     vss {0.15f*wscale}
c_ref        ref        vss {0.15f*wscale}
c_fb         fb         vss {0.15f*wscale}
c_clk        clk        vss {0.15f*wscale}
c_up         up         vss {0.15f*wscale}
c_upb        upb        vss {0.15f*wscale}
c_dn         dn         vss {0.15f*wscale}
c_dnb        dnb        vss {0.15f*wscale}
c_ibias      ibias      vss {0.15f*wscale}
c_vctrl      vctrl      vss {0.15f*wscale}
c_ref_early  ref_early  vss {0.15f*wscale}
c_ref_mid    ref_mid    vss {0.15f*wscale}
c_ref_late   ref_late   vss {0.15f*wscale}
c_fb_early   fb_early   vss {0.15f*wscale}
c_fb_mid     fb_mid     vss {0.15f*wscale}
c_fb_late    fb_late    vss {0.15f*wscale}
c_div2       div2       vss {0.15f*wscale}
c_div2b      div2b      vss {0.15f*wscale}
c_div4       div4       vss {0.15f*wscale}
c_div4b      div4b      vss {0.15f*wscale}
c_clk_divb   clk_divb   vss {0.15f*wscale}
.ends hoyda_core
