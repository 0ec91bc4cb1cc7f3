* Sensor loop after calibration, with the logic's outputs held at their final levels and mid-scale trim
* VOTA is the OTA output and VOTA_LOAD the handover input, so a bench can break the loop between them. The decks name
* the harness xloop.
.include $ROOT/spice/weaktherm.spice
.subckt sensor_loop VDD VSS EN OUT VG VOTA VOTA_LOAD
xanalog VDD VSS EN OUT VG VOTA VOTA_LOAD VSS VDD VSS VSS VSS VSS VSS VSS VSS VSS VDD RDY CMP weaktherm_analog
xload_cmp CMP_LOAD CMP VDD VSS sg13g2_inv_1
.ends sensor_loop
