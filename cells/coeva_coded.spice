* COEVA gain-code top level

* The coded top places the VGA's leaf cells itself, exactly as coeva does,
* because the DAC takes its string current from the bias cell's tracking gate,
* which coeva keeps inside. tests/test_cells.py holds the two to the same lines.
.subckt coeva_coded in_p in_n
+ select_0 select_1 select_2 select_3 select_4 select_5 select_6 select_7 select_8
+ select_9 select_10 select_11 select_12 select_13 select_14 select_15 select_16
+ select_17 select_18 select_19 select_20 select_21 select_22 select_23 select_24
+ select_25 select_26 select_27 select_28 select_29 select_30 select_31 select_32
+ select_33 out_p out_n iref vdd vss dvdd dvss
xbias iref bias_gm bias_control bias_buffer bias_track vdd vss coeva_bias
xcontrol control_p control_n drive_p drive_n bias_control vdd vss coeva_control
xcore in_p in_n drive_p drive_n load_p load_n bias_gm vdd vss coeva_core
xbuffer load_p load_n out_p out_n bias_buffer vdd vss coeva_buffer
xdac
+ select_0 select_1 select_2 select_3 select_4 select_5 select_6 select_7 select_8
+ select_9 select_10 select_11 select_12 select_13 select_14 select_15 select_16
+ select_17 select_18 select_19 select_20 select_21 select_22 select_23 select_24
+ select_25 select_26 select_27 select_28 select_29 select_30 select_31 select_32
+ select_33 control_p control_n bias_track vdd vss coeva_dac

* The gain logic runs from its own supply pair, dvdd and dvss, and drives
* the selects at that level. Its cells come from the digital flow, so in
* SPICE the benches place it beside this subcircuit, and no device here
* sits on dvdd or dvss.

* estimated wire loads between the cells
cwire_load_p load_p vss 15f
cwire_load_n load_n vss 15f
cwire_drive_p drive_p vss 10f
cwire_drive_n drive_n vss 10f

* The DAC is placed beside the control interface, and its pins run about
* 100 um of metal2 to the control gates.
cwire_control_p control_p vss 10f
cwire_control_n control_n vss 10f
.ends coeva_coded
