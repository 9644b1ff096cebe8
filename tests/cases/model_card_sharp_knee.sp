* The typical hand card with the model's default knee sharpness of 2 on both stages.
.model pa_driver_fit pa_driver_model
+ driver_input_conductance_s=20m driver_input_capacitance_f=100f driver_input_inductance_h=70.36p
+ driver_reverse_capacitance_f=-5f
+ driver_forward_conductance_s=80m driver_forward_capacitance_f=-40f
+ driver_output_conductance_s=20m driver_output_capacitance_f=100f driver_output_inductance_h=70.36p
+ driver_saturation_current_a=35m driver_knee_sharpness=2
+ output_input_conductance_s=20m output_input_capacitance_f=100f output_input_inductance_h=70.36p
+ output_reverse_capacitance_f=-5f
+ output_forward_conductance_s=130m output_forward_capacitance_f=-60f
+ output_output_conductance_s=20m output_output_capacitance_f=100f output_output_inductance_h=70.36p
+ output_saturation_current_a=50m output_knee_sharpness=2
