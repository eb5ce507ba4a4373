sequencer through d_cosim, smoke test
.include $ROOT/benches/sequencer.inc
.param vccd=1.8

vccd vccd 0 {vccd}

* reset held from power-up, released at 500 ns
vreset reset_source 0 pwl(0 {vccd} 500n {vccd} 505n 0)
rreset reset_source reset 1k
creset reset 0 20f

* clk high during reset like pre, then a 300 ns period
vclk clk_source 0 pulse({vccd} 0 600n 5n 5n 150n 300n)
rclk clk_source clk 1k
cclk clk 0 20f

* dout carries bit k of 0xB4E127C95A3D8F06 from 107 ns before clk edge k+1,
* then toggles every 150 ns after the load
vdout dout_source 0 pwl(
+ 0 0 950n 0 955n {vccd} 1550n {vccd} 1555n 0 3050n 0
+ 3055n {vccd} 4250n {vccd} 4255n 0 5150n 0 5155n {vccd} 5750n {vccd}
+ 5755n 0 6050n 0 6055n {vccd} 7250n {vccd} 7255n 0 8150n 0
+ 8155n {vccd} 8450n {vccd} 8455n 0 8750n 0 8755n {vccd} 9350n {vccd}
+ 9355n 0 9650n 0 9655n {vccd} 9950n {vccd} 9955n 0 10250n 0
+ 10255n {vccd} 10550n {vccd} 10555n 0 11150n 0 11155n {vccd} 11450n {vccd}
+ 11455n 0 12050n 0 12055n {vccd} 13550n {vccd} 13555n 0 14150n 0
+ 14155n {vccd} 14450n {vccd} 14455n 0 15050n 0 15055n {vccd} 15350n {vccd}
+ 15355n 0 16550n 0 16555n {vccd} 17450n {vccd} 17455n 0 18050n 0
+ 18055n {vccd} 18350n {vccd} 18355n 0 18650n 0 18655n {vccd} 19250n {vccd}
+ 19255n 0 19550n 0 19555n {vccd} 19850n {vccd} 19855n 0 20000n 0
+ 20005n {vccd} 20150n {vccd} 20155n 0 20300n 0 20305n {vccd} 20450n {vccd}
+ 20455n 0 20600n 0 20605n {vccd} 20750n {vccd} 20755n 0 20900n 0
+ 20905n {vccd} 21050n {vccd} 21055n 0 21200n 0 21205n {vccd} 21350n {vccd}
+ 21355n 0
+ )
rdout dout_source dout 1k
cdout dout 0 20f

xsequencer clk reset dout
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ col0 col1 col2 col3 rd_en done
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15
+ word16 word17 word18 word19 word20 word21 word22 word23 word24 word25 word26 word27 word28 word29 word30 word31
+ word32 word33 word34 word35 word36 word37 word38 word39 word40 word41 word42 word43 word44 word45 word46 word47
+ word48 word49 word50 word51 word52 word53 word54 word55 word56 word57 word58 word59 word60 word61 word62 word63
+ vccd 0 sequencer_cosim

.control
save v(clk) v(reset) v(dout) v(done) v(rd_en)
+ v(row0) v(row1) v(row2) v(row3) v(row4) v(row5) v(row6) v(row7) v(row8) v(row9) v(row10) v(row11) v(row12) v(row13) v(row14) v(row15)
+ v(col0) v(col1) v(col2) v(col3)
+ v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(word8) v(word9) v(word10) v(word11) v(word12) v(word13) v(word14) v(word15)
+ v(word16) v(word17) v(word18) v(word19) v(word20) v(word21) v(word22) v(word23) v(word24) v(word25) v(word26) v(word27) v(word28) v(word29) v(word30) v(word31)
+ v(word32) v(word33) v(word34) v(word35) v(word36) v(word37) v(word38) v(word39) v(word40) v(word41) v(word42) v(word43) v(word44) v(word45) v(word46) v(word47)
+ v(word48) v(word49) v(word50) v(word51) v(word52) v(word53) v(word54) v(word55) v(word56) v(word57) v(word58) v(word59) v(word60) v(word61) v(word62) v(word63)
tran 10n 21.5u
set wr_singlescale
set wr_vecnames
wrdata sequencer_cosim.txt all
.endc
.end
