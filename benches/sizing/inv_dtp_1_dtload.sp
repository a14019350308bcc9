* inv_dtp_1 low level with its input high, driving four DT inputs
.lib ${models} ${process}
.option gmin=${gmin}
.temp ${temp}

${cell}
Vdd VPWR 0 ${vdd}
Vss VGND 0 0
Vin A 0 ${vdd}

Xdut A Y VPWR VGND inv_dtp_1
Xload1 Y L1 VPWR VGND inv_dtp_1
Xload2 Y L2 VPWR VGND inv_dtp_1
Xload3 Y L3 VPWR VGND inv_dtp_1
Xload4 Y L4 VPWR VGND inv_dtp_1

.control
set num_threads=1
op
let y_low = v(Y)
let i_load = -i(Vdd)
echo "RESULT y_low $$&y_low"
echo "RESULT i_supply $$&i_load"
.endc
.end
