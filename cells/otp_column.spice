.subckt otp_column bl sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda vssa

* bit cells
* access 2/0.25 sees over 1 v of vsg at the read level, so the floating-gate device alone sets the read current
* floating gate 2/4 puts 8 um2 under the gate for 2.1 mv of vth sigma
* coupling 5/3 sits in depletion at the read level and gives k of 0.35 (programmed) to 0.55 (virgin) there at tt
xaccess0 a0 wl0 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat0 bl fg0 a0 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple0 wl0 fg0 wl0 wl0 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess1 a1 wl1 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat1 bl fg1 a1 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple1 wl1 fg1 wl1 wl1 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess2 a2 wl2 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat2 bl fg2 a2 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple2 wl2 fg2 wl2 wl2 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess3 a3 wl3 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat3 bl fg3 a3 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple3 wl3 fg3 wl3 wl3 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess4 a4 wl4 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat4 bl fg4 a4 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple4 wl4 fg4 wl4 wl4 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess5 a5 wl5 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat5 bl fg5 a5 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple5 wl5 fg5 wl5 wl5 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess6 a6 wl6 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat6 bl fg6 a6 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple6 wl6 fg6 wl6 wl6 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess7 a7 wl7 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat7 bl fg7 a7 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple7 wl7 fg7 wl7 wl7 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess8 a8 wl8 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat8 bl fg8 a8 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple8 wl8 fg8 wl8 wl8 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess9 a9 wl9 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat9 bl fg9 a9 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple9 wl9 fg9 wl9 wl9 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess10 a10 wl10 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat10 bl fg10 a10 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple10 wl10 fg10 wl10 wl10 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess11 a11 wl11 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat11 bl fg11 a11 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple11 wl11 fg11 wl11 wl11 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess12 a12 wl12 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat12 bl fg12 a12 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple12 wl12 fg12 wl12 wl12 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess13 a13 wl13 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat13 bl fg13 a13 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple13 wl13 fg13 wl13 wl13 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess14 a14 wl14 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat14 bl fg14 a14 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple14 wl14 fg14 wl14 wl14 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

xaccess15 a15 wl15 sl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfloat15 bl fg15 a15 vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple15 wl15 fg15 wl15 wl15 sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire loads
* the planned cell is 10 um wide and 8 um tall, so bitline and selectline run 130 um in met1 (0.15 ff/um)
cbl bl vssa 20f
csl sl vssa 20f
* each wordline segment is 10 um (0.1 ff/um), with 3 ff more from its coupling well to substrate
cwl0 wl0 vssa 4f
cwl1 wl1 vssa 4f
cwl2 wl2 vssa 4f
cwl3 wl3 vssa 4f
cwl4 wl4 vssa 4f
cwl5 wl5 vssa 4f
cwl6 wl6 vssa 4f
cwl7 wl7 vssa 4f
cwl8 wl8 vssa 4f
cwl9 wl9 vssa 4f
cwl10 wl10 vssa 4f
cwl11 wl11 vssa 4f
cwl12 wl12 vssa 4f
cwl13 wl13 vssa 4f
cwl14 wl14 vssa 4f
cwl15 wl15 vssa 4f
* floating-gate poly between the three devices
cfg0 fg0 vssa 0.5f
cfg1 fg1 vssa 0.5f
cfg2 fg2 vssa 0.5f
cfg3 fg3 vssa 0.5f
cfg4 fg4 vssa 0.5f
cfg5 fg5 vssa 0.5f
cfg6 fg6 vssa 0.5f
cfg7 fg7 vssa 0.5f
cfg8 fg8 vssa 0.5f
cfg9 fg9 vssa 0.5f
cfg10 fg10 vssa 0.5f
cfg11 fg11 vssa 0.5f
cfg12 fg12 vssa 0.5f
cfg13 fg13 vssa 0.5f
cfg14 fg14 vssa 0.5f
cfg15 fg15 vssa 0.5f
.ends
