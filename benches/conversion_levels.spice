* Common mode of the ota output and summing nodes in conversion, at the end of the hold transfer
* and of multiply phase 1, in volts, from the ota_settle run at each corner (schematic). The
* corner is told by its temperature and supply: ss_hot, then ff_cold, ss_cold and tt.
bhold_output hold_output 0 v = temper > 100 ? 0.8564 : temper < 0 ? ({vdd} > 1.9 ? 0.8732 : 0.8718) : 0.8708
bhold_sum hold_sum 0 v = temper > 100 ? 0.8307 : temper < 0 ? ({vdd} > 1.9 ? 0.8473 : 0.8512) : 0.8447
bmultiply_output multiply_output 0 v = temper > 100 ? 0.8597 : temper < 0 ? ({vdd} > 1.9 ? 0.8708 : 0.8706) : 0.8707
bmultiply_sum multiply_sum 0 v = temper > 100 ? 0.8747 : temper < 0 ? ({vdd} > 1.9 ? 0.8689 : 0.8849) : 0.8680
