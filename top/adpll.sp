.subckt adpll ref rst_n we
+ addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rdata7
+ rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 outp outn lock lol calfail vdd vss

* bias
xiref vbn vbp lock vdd vss iref
xi1dac i1c0 i1c1 i1c2 i1c3 i1c4 i1c5 vbp i1 vdd vss i1dac

* oscillator and output
xdco ta tb c0 c1 c2 c3 c4 c5 c6 c7 c8
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 i1 vbp vdd vss dco
xbuf ta tb outp outn vbn vdd vss buf_cml

* feedback path
xdiv ta tb p0 p1 p2 p3 p4 ext0 ext1 ext2 ext3 div_rst fb o1 vbn vdd vss divider
xcount o1 cnt_en cnt_clr count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ count10 count11 vdd vss counter

* reference and tdc
xref ref dith0 dith1 dith2 refb vdd vss ref_buf
xtdc refb fb
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37
+ vdd vss tdc

* long nets to the logic
cwrefb refb vss 20f $ wire estimate
cwfb fb vss 20f $ wire estimate

* logic boundary: the controller runs in d_cosim, model adpll_logic from the bench
atologic [we
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 addr3 addr2 addr1 addr0 count11
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 q37 q36 q35
+ q34 q33 q32 q31 q30 q29
+ q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5
+ q4 q3 q2 q1 q0 fb rst_n refb
+ ] [
+ we_d wdata_d7 wdata_d6 wdata_d5 wdata_d4 wdata_d3 wdata_d2 wdata_d1 wdata_d0 addr_d3
+ addr_d2 addr_d1 addr_d0 count_d11 count_d10 count_d9 count_d8 count_d7 count_d6 count_d5
+ count_d4 count_d3 count_d2 count_d1 count_d0 q_d37 q_d36 q_d35 q_d34 q_d33 q_d32
+ q_d31 q_d30 q_d29 q_d28 q_d27 q_d26 q_d25
+ q_d24 q_d23 q_d22 q_d21 q_d20 q_d19 q_d18 q_d17 q_d16 q_d15 q_d14 q_d13 q_d12 q_d11 q_d10
+ q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 fb_d rst_n_d ref_d
+ ] adpll_to_logic
alogic [
+ we_d wdata_d7 wdata_d6 wdata_d5 wdata_d4 wdata_d3 wdata_d2 wdata_d1 wdata_d0 addr_d3
+ addr_d2 addr_d1 addr_d0 count_d11 count_d10 count_d9 count_d8 count_d7 count_d6 count_d5
+ count_d4 count_d3 count_d2 count_d1 count_d0 q_d37 q_d36 q_d35 q_d34 q_d33 q_d32
+ q_d31 q_d30 q_d29 q_d28
+ q_d27 q_d26 q_d25 q_d24 q_d23 q_d22 q_d21 q_d20 q_d19 q_d18 q_d17 q_d16 q_d15 q_d14 q_d13
+ q_d12 q_d11 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 fb_d rst_n_d ref_d
+ ] [
+ dither_d2 dither_d1 dither_d0
+ rdata_d7 rdata_d6 rdata_d5 rdata_d4 rdata_d3 rdata_d2 rdata_d1 rdata_d0 calfail_d lol_d
+ lock_d cnt_clr_d cnt_en_d div_rst_d ext_d3 ext_d2 ext_d1 ext_d0
+ p_d4 p_d3 p_d2 p_d1 p_d0 i1_d5 i1_d4 i1_d3 i1_d2 i1_d1 i1_d0 group_d18 group_d17 group_d16
+ group_d15 group_d14 group_d13 group_d12 group_d11 group_d10 group_d9 group_d8 group_d7 group_d6
+ group_d5 group_d4 group_d3 group_d2 group_d1 group_d0 coarse_d8 coarse_d7 coarse_d6
+ coarse_d5 coarse_d4 coarse_d3 coarse_d2 coarse_d1 coarse_d0
+ ] adpll_logic
afromlogic [
+ dither_d2 dither_d1 dither_d0
+ rdata_d7 rdata_d6 rdata_d5 rdata_d4 rdata_d3 rdata_d2 rdata_d1 rdata_d0 calfail_d lol_d
+ lock_d cnt_clr_d cnt_en_d div_rst_d ext_d3 ext_d2 ext_d1 ext_d0 p_d4 p_d3 p_d2 p_d1 p_d0
+ i1_d5 i1_d4 i1_d3 i1_d2 i1_d1 i1_d0 group_d18 group_d17 group_d16 group_d15 group_d14
+ group_d13 group_d12 group_d11 group_d10 group_d9 group_d8 group_d7 group_d6 group_d5 group_d4
+ group_d3 group_d2 group_d1 group_d0 coarse_d8 coarse_d7 coarse_d6 coarse_d5 coarse_d4
+ coarse_d3 coarse_d2 coarse_d1 coarse_d0
+ ] [
+ dith2 dith1 dith0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 calfail lol lock cnt_clr cnt_en
+ div_rst ext3 ext2 ext1 ext0 p4 p3 p2 p1 p0 i1c5 i1c4 i1c3 i1c2 i1c1 i1c0 g18 g17 g16 g15
+ g14 g13 g12 g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ ] adpll_from_logic
.model adpll_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model adpll_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

.ends adpll
