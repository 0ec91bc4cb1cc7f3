.subckt weaktherm_analog VDD VSS EN OUT VG VOTA VOTA_HANDOVER CAL CALB RST STROBE DIV_EN D0 D1 D2 D3 D4 D5 RDY CMP

* BIAS AND READY
xbias VDD VSS EN VBP VCASP IBN1 IBN2 IBN3 bias
xready VDD VSS EN IBN3 RDY ready

* SENSOR LOOP
xcore VDD VSS VG VCASP NA NB N8 OUT core
xresistors NB N8 OUT VSS resistors
xota VDD VSS NA NB VOTA CAL CALB RST IBN1 TP TN ota
xtrim VDD VSS IBN2 D0 D1 D2 D3 D4 D5 CAL RDY TP TN trim_dac
xhandover VDD VSS VBP VOTA_HANDOVER VG CAL CALB handover
xstart VDD VSS VG NA IBN3 loop_start

* COMPARATOR
xdivider VDD VSS DIV_EN VMID divider
xcoupling VDD VSS VOTA VMID RST LI latch_coupling
xlatch VDD VSS LI VMID STROBE CMP latch

.ends weaktherm_analog

.subckt weaktherm VDD VSS EN CLK OUT DONE
xanalog VDD VSS EN OUT VG VOTA VOTA CAL CALB RST STROBE DIV_EN D0 D1 D2 D3 D4 D5 RDY CMP weaktherm_analog

* CALIBRATION LOGIC
* The input thresholds sit at mid-rail of the lowest supply, and an equal low and high level leaves no unknown band
* for EN while it follows a slow supply ramp.
ainputs [CLK EN RDY CMP] [clk_d en_d rdy_d cmp_d] input_bridge
acal [clk_d en_d rdy_d cmp_d] [cal_d caln_d rst_d strobe_d div_d t5_d t4_d t3_d t2_d t1_d t0_d done_d] weaktherm_cal
aoutputs [cal_d caln_d rst_d strobe_d div_d t5_d t4_d t3_d t2_d t1_d t0_d done_d]
+ [cal_l caln_l rst_l strobe_l div_l t5_l t4_l t3_l t2_l t1_l t0_l done_l] output_bridge

.model input_bridge adc_bridge in_low=0.55 in_high=0.55 rise_delay=1n fall_delay=1n
.model weaktherm_cal d_cosim simulation="$ROOT/build/weaktherm_cal_cosim.so" delay=1n
* The output bridges switch in 0.5 ns. With 2 ns edges some mismatch runs stopped on a time step too small while a
* kit buffer's input crossed its threshold.
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2f t_rise=0.5n t_fall=0.5n

* OUTPUT BUFFERS
xbuf_cal CAL cal_l VDD VSS sg13g2_buf_1
xbuf_calb CALB caln_l VDD VSS sg13g2_buf_1
xbuf_rst RST rst_l VDD VSS sg13g2_buf_1
xbuf_strobe STROBE strobe_l VDD VSS sg13g2_buf_1
xbuf_div DIV_EN div_l VDD VSS sg13g2_buf_1
xbuf_d5 D5 t5_l VDD VSS sg13g2_buf_1
xbuf_d4 D4 t4_l VDD VSS sg13g2_buf_1
xbuf_d3 D3 t3_l VDD VSS sg13g2_buf_1
xbuf_d2 D2 t2_l VDD VSS sg13g2_buf_1
xbuf_d1 D1 t1_l VDD VSS sg13g2_buf_1
xbuf_d0 D0 t0_l VDD VSS sg13g2_buf_1
xbuf_done DONE done_l VDD VSS sg13g2_buf_1

.ends weaktherm
