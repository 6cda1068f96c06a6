* ======================================================================
* array_garbled.spice  Three-bit array with one unreadable value
* ======================================================================
* Ports are named unlike the project's array on purpose, to check that
* they are taken by position.

.subckt tiny TOP B2 B1 B0 BD VSS
x20 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
x21 TOP B2 sky130_fd_pr__cap_mim_m3_1
+ w=2.2 l=2.2
x22 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2
x10 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ inline comment
x11 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
x00 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xd  TOP BD sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* edge dummy, both plates on ground
xe  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* parasitics
c1 TOP VSS 50f
c2 TOP 0   10f
c3 TOP BD  1f
c4 TOP B2  2,5f
c5 B2  TOP 0.5f
c6 TOP B0  c=0.2f
c7 B1  VSS 20f
c8 B1  B0  3f
.ends tiny
