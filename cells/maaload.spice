.include otp_column.spice
.include row_drivers.spice
.include column_mux.spice
.include sense_amp.spice
.include timing_unit.spice

.subckt maaload reset clk dout seq_row0 seq_row1 seq_row2 seq_row3 seq_row4 seq_row5 seq_row6 seq_row7 seq_row8 seq_row9 seq_row10 seq_row11 seq_row12 seq_row13 seq_row14 seq_row15 seq_col0 seq_col1 seq_col2 seq_col3 seq_rd_en seq_done vdda vccd vssa

* sequencer outputs into the analog blocks
* kit buffers on vccd, so every control edge into the array is a real gate's
xbrow0 seq_row0 vssa vssa vccd vccd row0 sky130_fd_sc_hd__buf_2
xbrow1 seq_row1 vssa vssa vccd vccd row1 sky130_fd_sc_hd__buf_2
xbrow2 seq_row2 vssa vssa vccd vccd row2 sky130_fd_sc_hd__buf_2
xbrow3 seq_row3 vssa vssa vccd vccd row3 sky130_fd_sc_hd__buf_2
xbrow4 seq_row4 vssa vssa vccd vccd row4 sky130_fd_sc_hd__buf_2
xbrow5 seq_row5 vssa vssa vccd vccd row5 sky130_fd_sc_hd__buf_2
xbrow6 seq_row6 vssa vssa vccd vccd row6 sky130_fd_sc_hd__buf_2
xbrow7 seq_row7 vssa vssa vccd vccd row7 sky130_fd_sc_hd__buf_2
xbrow8 seq_row8 vssa vssa vccd vccd row8 sky130_fd_sc_hd__buf_2
xbrow9 seq_row9 vssa vssa vccd vccd row9 sky130_fd_sc_hd__buf_2
xbrow10 seq_row10 vssa vssa vccd vccd row10 sky130_fd_sc_hd__buf_2
xbrow11 seq_row11 vssa vssa vccd vccd row11 sky130_fd_sc_hd__buf_2
xbrow12 seq_row12 vssa vssa vccd vccd row12 sky130_fd_sc_hd__buf_2
xbrow13 seq_row13 vssa vssa vccd vccd row13 sky130_fd_sc_hd__buf_2
xbrow14 seq_row14 vssa vssa vccd vccd row14 sky130_fd_sc_hd__buf_2
xbrow15 seq_row15 vssa vssa vccd vccd row15 sky130_fd_sc_hd__buf_2
xbcol0 seq_col0 vssa vssa vccd vccd col0 sky130_fd_sc_hd__buf_2
xbcol1 seq_col1 vssa vssa vccd vccd col1 sky130_fd_sc_hd__buf_2
xbcol2 seq_col2 vssa vssa vccd vccd col2 sky130_fd_sc_hd__buf_2
xbcol3 seq_col3 vssa vssa vccd vccd col3 sky130_fd_sc_hd__buf_2
xbrd seq_rd_en vssa vssa vccd vccd rd_en sky130_fd_sc_hd__buf_2
xbdone seq_done vssa vssa vccd vccd done sky130_fd_sc_hd__buf_2

* clock and bias
xtiming reset done pre sae clk vbn vdda vssa timing_unit

* rows
xrow row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 rd_en pre sae vbn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sl vdda vssa row_drivers

* array, four data columns and the reference column
xcol0 bl0 sl0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xcol1 bl1 sl1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xcol2 bl2 sl2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xcol3 bl3 sl3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column
xcolr blr slr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa otp_column

* read path
xmux col0 col1 col2 col3 rd_en sl vbn bl0 bl1 bl2 bl3 blr sl0 sl1 sl2 sl3 slr sin sref vdda vssa column_mux
xsense sin sref pre sae done dout vdda vssa sense_amp
.ends
