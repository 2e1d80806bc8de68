* Switch-line drivers of the model's transient decks, from kit cells
* Each takes an ideal phase at its input and drives its line through the same last stage as
* the logic, or the next larger kit inverter where the logic's own one is not among the
* cells of the filter's netlist (inv_4 for RE and the wide transfer lines, which use inv_2).

* one line, non-inverting
.subckt model_drive line phase vddd
xa mid phase vddd 0 sg13g2_inv_1
xb line mid vddd 0 sg13g2_inv_4
.ends model_drive

* one line, inverting
.subckt model_drive_inverted line phase vddd
xa mid phase vddd 0 sg13g2_inv_1
xb mid2 mid vddd 0 sg13g2_inv_1
xc line mid2 vddd 0 sg13g2_inv_4
.ends model_drive_inverted

* input switches, SDB from inv_8 and SD from SDB through inv_4
.subckt model_drive_sd sd sdb phase vddd
xa on phase vddd model_drive
xb sdb on vddd 0 sg13g2_inv_8
xc sd sdb vddd 0 sg13g2_inv_4
.ends model_drive_sd

* bottom-plate short, XDB from inv_16 and XD from XDB through inv_8
.subckt model_drive_xd xd xdb phase vddd
xa on phase vddd model_drive
xb xdb on vddd 0 sg13g2_inv_16
xc xd xdb vddd 0 sg13g2_inv_8
.ends model_drive_xd

* multiplexer, MXB from inv_16 and MX from MXB through inv_16
.subckt model_drive_mx mx mxb phase vddd
xa on phase vddd model_drive
xb mxb on vddd 0 sg13g2_inv_16
xc mx mxb vddd 0 sg13g2_inv_16
.ends model_drive_mx
