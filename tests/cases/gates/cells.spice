* cells.spice                stand-in cells with the kit's pin orders
* The bodies are single resistors, not the kit's transistors.

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
R0 Y VPWR 1meg
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
R0 Y VGND 1meg
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B
+ VGND VNB VPB VPWR Q
R0 Q VGND 1meg
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 HI VPWR 1
R1 LO VGND 1
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
R0 X VPWR 1meg
.ends
