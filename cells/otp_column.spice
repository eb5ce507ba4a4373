.subckt otp_column bl sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa

* bit cells
xbit0 bl sl wl0 fg0 vdda otp_bit
xbit1 bl sl wl1 fg1 vdda otp_bit
xbit2 bl sl wl2 fg2 vdda otp_bit
xbit3 bl sl wl3 fg3 vdda otp_bit
xbit4 bl sl wl4 fg4 vdda otp_bit
xbit5 bl sl wl5 fg5 vdda otp_bit
xbit6 bl sl wl6 fg6 vdda otp_bit
xbit7 bl sl wl7 fg7 vdda otp_bit
xbit8 bl sl wl8 fg8 vdda otp_bit
xbit9 bl sl wl9 fg9 vdda otp_bit
xbit10 bl sl wl10 fg10 vdda otp_bit
xbit11 bl sl wl11 fg11 vdda otp_bit
xbit12 bl sl wl12 fg12 vdda otp_bit
xbit13 bl sl wl13 fg13 vdda otp_bit
xbit14 bl sl wl14 fg14 vdda otp_bit
xbit15 bl sl wl15 fg15 vdda otp_bit
.ends

.subckt otp_bit bl sl wl fg vdda
* access 2/0.25 sees over 1 v of vsg at the read level, so the floating-gate device alone sets the read current
* floating gate 2/4 puts 8 um2 under the gate for 2.1 mv of vth sigma
* coupling 5/3 sits in depletion at the read level and gives k of 0.35 (programmed) to 0.55 (virgin) there at tt
xaccess a wl sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat bl fg a vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple wl fg wl wl sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
