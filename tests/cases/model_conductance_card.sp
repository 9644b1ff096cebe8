* Conductances only, every capacitance and coil zero: the two stages' Y are
* real, so the cascade's S21 between 50 ohm ports can be worked by hand.
.model pa_driver_fit pa_driver_model
+ driver_input_conductance_s=20m driver_forward_conductance_s=0.1 driver_output_conductance_s=20m
+ driver_reverse_conductance_s=0 driver_saturation_current_a=1
+ output_input_conductance_s=20m output_forward_conductance_s=0.1 output_output_conductance_s=20m
+ output_reverse_conductance_s=0 output_saturation_current_a=1
