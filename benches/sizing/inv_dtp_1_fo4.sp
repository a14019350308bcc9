* inv_dtp_1 FO4 delay bench, driven by an inv_dtp_1 from a ramp
.lib ${models} ${process}
.option gmin=${gmin}
.temp ${temp}

${cell}
Vdd VPWR 0 ${vdd}
Vss VGND 0 0
Vin IN 0 PWL(0 0 ${t_up} 0 ${t_up_end} ${vdd} ${t_down} ${vdd} ${t_down_end} 0)

Xdrv IN A VPWR VGND inv_dtp_1
Xdut A Y VPWR VGND inv_dtp_1
Xload1 Y L1 VPWR VGND inv_dtp_1
Xload2 Y L2 VPWR VGND inv_dtp_1
Xload3 Y L3 VPWR VGND inv_dtp_1
Xload4 Y L4 VPWR VGND inv_dtp_1

.control
set num_threads=1
tran ${t_step} ${t_stop} 0 ${t_max}
meas tran t_rise TRIG v(A) VAL=${v_half} FALL=1 TARG v(Y) VAL=${v_half} RISE=1
meas tran t_fall TRIG v(A) VAL=${v_half} RISE=1 TARG v(Y) VAL=${v_half} FALL=1
meas tran y_high FIND v(Y) AT=${t_down}
meas tran y_low FIND v(Y) AT=${t_settled}
echo "RESULT t_rise $$&t_rise"
echo "RESULT t_fall $$&t_fall"
echo "RESULT y_high $$&y_high"
echo "RESULT y_low $$&y_low"
.endc
.end
