// Behavioural model of the 60 GHz PA driver, two stages in cascade.

`include "constants.vams"
`include "disciplines.vams"

module pa_driver_model(rfin, pad, vss);
    inout rfin, pad, vss;
    electrical rfin, pad, vss, mid;

    // Each stage is its two-port Y matrix at the fit frequency,
    //   I1 = Y11 V1 + Y12 V2
    //   I2 = Y21 V1 + Y22 V2
    // with every port current into the stage. A self admittance is G + jwC
    // + 1/(jwL), so that its susceptance also has a slope across the band. A
    // transfer admittance is G + jwC. The forward current goes through two
    // Rapp laws in turn: a soft one of sharpness 1, whose cubic term sets the
    // intermodulation at small signal, and the knee, which sets compression.
    branch (rfin, vss) input_coil;
    branch (mid, vss) interstage_coil;
    branch (pad, vss) output_coil;

    // DRIVER STAGE, RFIN TO MID
    parameter real driver_input_conductance_s = 20m from [0:inf);
    parameter real driver_input_capacitance_f = 0 from [0:inf);
    parameter real driver_input_inductance_h = 0 from [0:inf);   // 0: no coil
    parameter real driver_reverse_conductance_s = 0;
    parameter real driver_reverse_capacitance_f = 0;
    parameter real driver_forward_conductance_s = 0.1;
    parameter real driver_forward_capacitance_f = 0;
    parameter real driver_output_conductance_s = 20m;  // may be negative where output_input_conductance_s outweighs it
    parameter real driver_output_capacitance_f = 0 from [0:inf);
    parameter real driver_output_inductance_h = 0 from [0:inf);
    parameter real driver_saturation_current_a = 10m from (0:inf);
    parameter real driver_knee_sharpness = 2 from [0.5:20];
    parameter real driver_soft_saturation_current_a = 1k from (0:inf);  // 1 kA: no soft law

    // OUTPUT STAGE WITH PAD PROTECTION, MID TO PAD
    parameter real output_input_conductance_s = 20m;
    parameter real output_input_capacitance_f = 0 from [0:inf);
    parameter real output_input_inductance_h = 0 from [0:inf);
    parameter real output_reverse_conductance_s = 0;
    parameter real output_reverse_capacitance_f = 0;
    parameter real output_forward_conductance_s = 0.1;
    parameter real output_forward_capacitance_f = 0;
    parameter real output_output_conductance_s = 20m from [0:inf);
    parameter real output_output_capacitance_f = 0 from [0:inf);
    parameter real output_output_inductance_h = 0 from [0:inf);
    parameter real output_saturation_current_a = 40m from (0:inf);
    parameter real output_knee_sharpness = 2 from [0.5:20];
    parameter real output_soft_saturation_current_a = 1k from (0:inf);

    real drive;

    analog function real rapp;
        input x, limit, sharpness;
        real x, limit, sharpness;
        begin
            rapp = x/pow(1 + pow(abs(x)/limit, 2*sharpness), 1/(2*sharpness));
        end
    endfunction

    analog begin
        // DRIVER STAGE
        I(rfin, vss) <+ driver_input_conductance_s*V(rfin, vss)
            + driver_input_capacitance_f*ddt(V(rfin, vss))
            + driver_reverse_conductance_s*V(mid, vss)
            + driver_reverse_capacitance_f*ddt(V(mid, vss));
        drive = driver_forward_conductance_s*V(rfin, vss)
            + driver_forward_capacitance_f*ddt(V(rfin, vss));
        I(mid, vss) <+ rapp(rapp(drive, driver_soft_saturation_current_a, 1),
                driver_saturation_current_a, driver_knee_sharpness)
            + driver_output_conductance_s*V(mid, vss)
            + driver_output_capacitance_f*ddt(V(mid, vss));

        // OUTPUT STAGE
        I(mid, vss) <+ output_input_conductance_s*V(mid, vss)
            + output_input_capacitance_f*ddt(V(mid, vss))
            + output_reverse_conductance_s*V(pad, vss)
            + output_reverse_capacitance_f*ddt(V(pad, vss));
        drive = output_forward_conductance_s*V(mid, vss)
            + output_forward_capacitance_f*ddt(V(mid, vss));
        I(pad, vss) <+ rapp(rapp(drive, output_soft_saturation_current_a, 1),
                output_saturation_current_a, output_knee_sharpness)
            + output_output_conductance_s*V(pad, vss)
            + output_output_capacitance_f*ddt(V(pad, vss));

        // SHUNT COILS
        // The two stages' coils at mid are one branch, because two ideal
        // coils in parallel make the DC solution singular. A coil of 0 H is
        // left open.
        if (driver_input_inductance_h > 0)
            V(input_coil) <+ driver_input_inductance_h*ddt(I(input_coil));
        else
            I(input_coil) <+ 0;
        if (driver_output_inductance_h > 0 && output_input_inductance_h > 0)
            V(interstage_coil) <+ driver_output_inductance_h*output_input_inductance_h
                /(driver_output_inductance_h + output_input_inductance_h)*ddt(I(interstage_coil));
        else if (driver_output_inductance_h > 0)
            V(interstage_coil) <+ driver_output_inductance_h*ddt(I(interstage_coil));
        else if (output_input_inductance_h > 0)
            V(interstage_coil) <+ output_input_inductance_h*ddt(I(interstage_coil));
        else
            I(interstage_coil) <+ 0;
        if (output_output_inductance_h > 0)
            V(output_coil) <+ output_output_inductance_h*ddt(I(output_coil));
        else
            I(output_coil) <+ 0;
    end
endmodule
