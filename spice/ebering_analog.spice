* EBERING analog top

.subckt ebering_analog ref_in en bypass rst_n
+ acq_seg[6] acq_seg[5] acq_seg[4] acq_seg[3] acq_seg[2] acq_seg[1] acq_seg[0]
+ acq_bin[2] acq_bin[1] acq_bin[0]
+ trk_seg[6] trk_seg[5] trk_seg[4] trk_seg[3] trk_seg[2] trk_seg[1] trk_seg[0]
+ trk_bin[4] trk_bin[3] trk_bin[2] trk_bin[1] trk_bin[0]
+ clk_sys clk_out
+ coarse[0] coarse[1] coarse[2] coarse[3]
+ fine[0] fine[1] fine[2] fine[3] fine[4] fine[5] fine[6] fine[7] fine[8] fine[9]
+ fine[10] fine[11] fine[12] fine[13] fine[14] fine[15] fine[16] fine[17] fine[18] fine[19]
+ count[0] count[1] count[2] count[3] count[4] count[5]
+ vdda vddd vss

* reference input
xref ref_in fref clk_sys vddd vss ref_buffer

* bias and oscillator
xbias en bypass vbias_acq vbias_trk vdda vss bias
xdco acq_seg[6] acq_seg[5] acq_seg[4] acq_seg[3] acq_seg[2] acq_seg[1] acq_seg[0]
+ acq_bin[2] acq_bin[1] acq_bin[0]
+ trk_seg[6] trk_seg[5] trk_seg[4] trk_seg[3] trk_seg[2] trk_seg[1] trk_seg[0]
+ trk_bin[4] trk_bin[3] trk_bin[2] trk_bin[1] trk_bin[0]
+ vbias_acq vbias_trk s[0] s[1] s[2] s[3] s_b[0] s_b[1] s_b[2] s_b[3] vdda vss dco

* one tap buffer a stage, so every stage sees the same load
xtap0 s[0] s_b[0] taps[0] taps[4] vdda vss tap_buffer
xtap1 s[1] s_b[1] taps[1] taps[5] vdda vss tap_buffer
xtap2 s[2] s_b[2] taps[2] taps[6] vdda vss tap_buffer
xtap3 s[3] s_b[3] taps[3] taps[7] vdda vss tap_buffer

* phase measurement
xtdc fref taps[0] taps[1] taps[2] taps[3] taps[4] taps[5] taps[6] taps[7]
+ coarse[0] coarse[1] coarse[2] coarse[3]
+ fine[0] fine[1] fine[2] fine[3] fine[4] fine[5] fine[6] fine[7] fine[8] fine[9]
+ fine[10] fine[11] fine[12] fine[13] fine[14] fine[15] fine[16] fine[17] fine[18] fine[19]
+ vddd vss tdc
xcount taps[0] fref rst_n ckr count[0] count[1] count[2] count[3] count[4] count[5] vddd vss counter

* output clock driver
xout clk_out taps[0] vddd vss sg13g2_buf_4

.ends ebering_analog
