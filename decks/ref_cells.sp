* dewl reference cells
* Cells as drivers, side inputs at their sensitising levels
*   isobufsrc_1 to _16 and inputiso1p_1 ports: A SLEEP VGND VNB VPB VPWR X
*   clkinvkapwr_2 ports: A KAPWR VGND VNB VPB VPWR Y
.subckt ref_drive_isobufsrc_4_A in out vdd
Xcell in 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_4
.ends ref_drive_isobufsrc_4_A

.subckt ref_drive_isobufsrc_4_SLEEP in out vdd
Xcell vdd in 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_4
.ends ref_drive_isobufsrc_4_SLEEP

.subckt ref_drive_isobufsrc_1_A in out vdd
Xcell in 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_1
.ends ref_drive_isobufsrc_1_A

.subckt ref_drive_isobufsrc_1_SLEEP in out vdd
Xcell vdd in 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_1
.ends ref_drive_isobufsrc_1_SLEEP

.subckt ref_drive_isobufsrc_2_A in out vdd
Xcell in 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_2
.ends ref_drive_isobufsrc_2_A

.subckt ref_drive_isobufsrc_2_SLEEP in out vdd
Xcell vdd in 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_2
.ends ref_drive_isobufsrc_2_SLEEP

.subckt ref_drive_isobufsrc_8_A in out vdd
Xcell in 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_8
.ends ref_drive_isobufsrc_8_A

.subckt ref_drive_isobufsrc_8_SLEEP in out vdd
Xcell vdd in 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_8
.ends ref_drive_isobufsrc_8_SLEEP

.subckt ref_drive_isobufsrc_16_A in out vdd
Xcell in 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_16
.ends ref_drive_isobufsrc_16_A

.subckt ref_drive_isobufsrc_16_SLEEP in out vdd
Xcell vdd in 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_16
.ends ref_drive_isobufsrc_16_SLEEP

.subckt ref_drive_inputiso1p_1_A in out vdd
Xcell in 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_inputiso1p_1
.ends ref_drive_inputiso1p_1_A

.subckt ref_drive_inputiso1p_1_SLEEP in out vdd
Xcell 0 in 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_inputiso1p_1
.ends ref_drive_inputiso1p_1_SLEEP

.subckt ref_drive_clkinvkapwr_2_A in out vdd
Xcell in vdd 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_clkinvkapwr_2
.ends ref_drive_clkinvkapwr_2_A

* Cells as loads, each output on its own small fixed capacitor
.subckt ref_load_isobufsrc_4_A pin vdd
Xcell pin 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_4
Cout out 0 {{output_load}}
.ends ref_load_isobufsrc_4_A

.subckt ref_load_isobufsrc_1_A pin vdd
Xcell pin 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_1
Cout out 0 {{output_load}}
.ends ref_load_isobufsrc_1_A

.subckt ref_load_isobufsrc_2_A pin vdd
Xcell pin 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_2
Cout out 0 {{output_load}}
.ends ref_load_isobufsrc_2_A

.subckt ref_load_isobufsrc_8_A pin vdd
Xcell pin 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_8
Cout out 0 {{output_load}}
.ends ref_load_isobufsrc_8_A

.subckt ref_load_isobufsrc_16_A pin vdd
Xcell pin 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_isobufsrc_16
Cout out 0 {{output_load}}
.ends ref_load_isobufsrc_16_A

.subckt ref_load_inputiso1p_1_A pin vdd
Xcell pin 0 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_inputiso1p_1
Cout out 0 {{output_load}}
.ends ref_load_inputiso1p_1_A

.subckt ref_load_clkinvkapwr_2_A pin vdd
Xcell pin vdd 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_clkinvkapwr_2
Cout out 0 {{output_load}}
.ends ref_load_clkinvkapwr_2_A
