* COEVA top level

.subckt coeva in_p in_n control_p control_n out_p out_n iref vdd vss
xbias iref bias_gm bias_control bias_buffer bias_track vdd vss coeva_bias
xcontrol control_p control_n drive_p drive_n bias_control vdd vss coeva_control
xcore in_p in_n drive_p drive_n load_p load_n bias_gm vdd vss coeva_core
xbuffer load_p load_n out_p out_n bias_buffer vdd vss coeva_buffer

* estimated wire loads between the cells
cwire_load_p load_p vss 15f
cwire_load_n load_n vss 15f
cwire_drive_p drive_p vss 10f
cwire_drive_n drive_n vss 10f
.ends coeva
