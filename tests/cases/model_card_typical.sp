* Set by hand for the record targets and their tests, not fitted to any block run.
* About 16 dB of gain and 6 dBm OP1dB at 60 GHz, ports near 50 ohm; each tank
* resonates at 60 GHz. Knee sharpness 1 keeps a cubic term in the Rapp law.
.model pa_driver_fit pa_driver_model
+ driver_input_conductance_s=20m driver_input_capacitance_f=100f driver_input_inductance_h=70.36p
+ driver_reverse_capacitance_f=-5f
+ driver_forward_conductance_s=80m driver_forward_capacitance_f=-40f
+ driver_output_conductance_s=20m driver_output_capacitance_f=100f driver_output_inductance_h=70.36p
+ driver_saturation_current_a=35m driver_knee_sharpness=1
+ output_input_conductance_s=20m output_input_capacitance_f=100f output_input_inductance_h=70.36p
+ output_reverse_capacitance_f=-5f
+ output_forward_conductance_s=130m output_forward_capacitance_f=-60f
+ output_output_conductance_s=20m output_output_capacitance_f=100f output_output_inductance_h=70.36p
+ output_saturation_current_a=50m output_knee_sharpness=1
