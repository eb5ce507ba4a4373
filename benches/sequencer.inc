* sequencer through d_cosim, for the testbenches only
* the d_cosim port lists follow the vectors of rtl/sequencer_cosim.sv, MSB
* first, in the order that rtl/build.mk checks after each build
* the bridge levels come from the vccd parameter, so the vccd port is unused
* and only keeps the supplies last as on every block

.subckt sequencer_cosim clk reset dout
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ col0 col1 col2 col3 rd_en done
+ word0 word1 word2 word3 word4 word5 word6 word7
+ word8 word9 word10 word11 word12 word13 word14 word15
+ word16 word17 word18 word19 word20 word21 word22 word23
+ word24 word25 word26 word27 word28 word29 word30 word31
+ word32 word33 word34 word35 word36 word37 word38 word39
+ word40 word41 word42 word43 word44 word45 word46 word47
+ word48 word49 word50 word51 word52 word53 word54 word55
+ word56 word57 word58 word59 word60 word61 word62 word63
+ vccd vssa

* inputs
* a level between in_low and in_high reaches d_cosim as unknown, which
* Verilator ignores, so the band acts as hysteresis. an edge is passed on
* 1 ps after the time point that crosses the band. with the default 1 ns the
* step that reached the sequencer's event ran into the analog edges that pre
* starts, and ngspice rejected it after the sequencer had taken the edge
asequencer_inputs [%vd(dout vssa) %vd(reset vssa) %vd(clk vssa)]
+ [dout_d reset_d clk_d] sequencer_adc
.model sequencer_adc adc_bridge (in_low={0.45*vccd} in_high={0.55*vccd}
+ rise_delay=1p fall_delay=1p)

* logic
asequencer [dout_d reset_d clk_d]
+ [done_d rd_en_d col3_d col2_d col1_d col0_d row15_d row14_d
+ row13_d row12_d row11_d row10_d row9_d row8_d row7_d row6_d
+ row5_d row4_d row3_d row2_d row1_d row0_d word63_d word62_d
+ word61_d word60_d word59_d word58_d word57_d word56_d word55_d word54_d
+ word53_d word52_d word51_d word50_d word49_d word48_d word47_d word46_d
+ word45_d word44_d word43_d word42_d word41_d word40_d word39_d word38_d
+ word37_d word36_d word35_d word34_d word33_d word32_d word31_d word30_d
+ word29_d word28_d word27_d word26_d word25_d word24_d word23_d word22_d
+ word21_d word20_d word19_d word18_d word17_d word16_d word15_d word14_d
+ word13_d word12_d word11_d word10_d word9_d word8_d word7_d word6_d
+ word5_d word4_d word3_d word2_d word1_d word0_d]
+ sequencer_logic
.model sequencer_logic d_cosim (simulation="$ROOT/build/rtl/sequencer_cosim.so")

* outputs
* these are ground-referenced because ngspice 45 fails on an 86-wide vector
* of %vd outputs (realloc of -2147483648 bytes)
asequencer_outputs
+ [done_d rd_en_d col3_d col2_d col1_d col0_d row15_d row14_d
+ row13_d row12_d row11_d row10_d row9_d row8_d row7_d row6_d
+ row5_d row4_d row3_d row2_d row1_d row0_d word63_d word62_d
+ word61_d word60_d word59_d word58_d word57_d word56_d word55_d word54_d
+ word53_d word52_d word51_d word50_d word49_d word48_d word47_d word46_d
+ word45_d word44_d word43_d word42_d word41_d word40_d word39_d word38_d
+ word37_d word36_d word35_d word34_d word33_d word32_d word31_d word30_d
+ word29_d word28_d word27_d word26_d word25_d word24_d word23_d word22_d
+ word21_d word20_d word19_d word18_d word17_d word16_d word15_d word14_d
+ word13_d word12_d word11_d word10_d word9_d word8_d word7_d word6_d
+ word5_d word4_d word3_d word2_d word1_d word0_d]
+ [done rd_en col3 col2 col1 col0 row15 row14
+ row13 row12 row11 row10 row9 row8 row7 row6
+ row5 row4 row3 row2 row1 row0 word63 word62
+ word61 word60 word59 word58 word57 word56 word55 word54
+ word53 word52 word51 word50 word49 word48 word47 word46
+ word45 word44 word43 word42 word41 word40 word39 word38
+ word37 word36 word35 word34 word33 word32 word31 word30
+ word29 word28 word27 word26 word25 word24 word23 word22
+ word21 word20 word19 word18 word17 word16 word15 word14
+ word13 word12 word11 word10 word9 word8 word7 word6
+ word5 word4 word3 word2 word1 word0]
+ sequencer_dac
.model sequencer_dac dac_bridge (out_low=0 out_high={vccd} out_undef={vccd/2}
+ t_rise=2n t_fall=2n)

.ends sequencer_cosim
