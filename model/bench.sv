// ---------------------------------------------------------------------------
// bench.sv  closed-loop testbench of the LUBRO model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module bench;

    // -----------------------------------------------------------------------
    // Parameters from the command line
    // -----------------------------------------------------------------------

    real frequency_mhz, ramp_slope_v_per_us, clock_pulse_ns;
    real pwm_delay_ns, level_shift_v, level_shift_vc_v, level_shift_gain;
    real blanking_ns, gate_on_delay_ns, gate_off_delay_ns;
    real amplifier_gm_us, amplifier_rout_mohm, amplifier_offset_mv, amplifier_current_ua;
    real amplifier_balance_v, r1_kohm, c1_pf, c2_pf, divider_ratio;
    real supply_current_ua, gate_charge_pc, switch_ohms, switch_capacitance_pf;
    real temperature_c, vref_v;

    real vin, rload_ohms, sink_ua, sink_us, release_us, stop_us, step_ns;
    real tone_mv;
    real tone_khz [1:8];
    string records_path;

    integer missing = 0;

    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("error: +%s= is missing", name);
            missing = missing + 1;
        end
    endtask

    task automatic optional(input string name, input real fallback, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) value = fallback;
    endtask

    // -----------------------------------------------------------------------
    // Model and stage
    // -----------------------------------------------------------------------

    logic tick = 1'b0;
    logic en, clk, gate;
    real  vout, vref, vc, fb, ramp_start, threshold;
    real  supply_charge, driver_charge;
    real  v_switch, i_coil, i_rectifier;
    real  energy_source, energy_harvester, energy_coil, energy_core, energy_rectifier;
    real  energy_switch, energy_load, energy_supply, energy_driver, energy_stored;

    // converted once, so that the ports hold SI values
    real slope_v_per_ns, gm, rout, offset, amplifier_current, r1, c1, c2;
    real supply_current, gate_charge, switch_capacitance, sink_current, sink_start_ns, release_ns;

    lubro dut (
        .tick (tick), .en (en), .vout (vout), .vref (vref),
        .frequency_mhz (frequency_mhz), .slope_v_per_ns (slope_v_per_ns), .pulse_ns (clock_pulse_ns),
        .pwm_delay_ns (pwm_delay_ns), .level_shift (level_shift_v), .shift_vc (level_shift_vc_v),
        .shift_gain (level_shift_gain), .blanking_ns (blanking_ns),
        .on_delay_ns (gate_on_delay_ns), .off_delay_ns (gate_off_delay_ns),
        .gm (gm), .rout (rout), .offset (offset), .amplifier_current (amplifier_current),
        .balance (amplifier_balance_v), .r1 (r1), .c1 (c1), .c2 (c2),
        .divider_ratio (divider_ratio), .supply_current (supply_current), .gate_charge (gate_charge),
        .clk (clk), .gate (gate), .vc (vc), .fb (fb), .ramp_start (ramp_start), .threshold (threshold),
        .supply_charge (supply_charge), .driver_charge (driver_charge)
    );

    boost_stage stage (
        .tick (tick), .gate (gate), .vin (vin), .rload (rload_ohms),
        .sink_current (sink_current), .sink_start_ns (sink_start_ns), .release_ns (release_ns),
        .temperature_c (temperature_c), .switch_ohms (switch_ohms), .switch_capacitance (switch_capacitance),
        .supply_charge (supply_charge), .driver_charge (driver_charge),
        .en (en), .vout (vout), .v_switch (v_switch), .i_coil (i_coil), .i_rectifier (i_rectifier),
        .energy_source (energy_source), .energy_harvester (energy_harvester), .energy_coil (energy_coil),
        .energy_core (energy_core), .energy_rectifier (energy_rectifier), .energy_switch (energy_switch),
        .energy_load (energy_load), .energy_supply (energy_supply), .energy_driver (energy_driver),
        .energy_stored (energy_stored)
    );

    // -----------------------------------------------------------------------
    // Set-up
    // -----------------------------------------------------------------------

    integer records;
    integer k;

    initial begin
        need("frequency_mhz", frequency_mhz);
        need("ramp_slope_v_per_us", ramp_slope_v_per_us);
        need("clock_pulse_ns", clock_pulse_ns);
        need("pwm_delay_ns", pwm_delay_ns);
        need("level_shift_v", level_shift_v);
        need("level_shift_vc_v", level_shift_vc_v);
        need("level_shift_gain", level_shift_gain);
        need("blanking_ns", blanking_ns);
        need("gate_on_delay_ns", gate_on_delay_ns);
        need("gate_off_delay_ns", gate_off_delay_ns);
        need("amplifier_gm_us", amplifier_gm_us);
        need("amplifier_rout_mohm", amplifier_rout_mohm);
        need("amplifier_offset_mv", amplifier_offset_mv);
        need("amplifier_current_ua", amplifier_current_ua);
        need("amplifier_balance_v", amplifier_balance_v);
        need("r1_kohm", r1_kohm);
        need("c1_pf", c1_pf);
        need("c2_pf", c2_pf);
        need("divider_ratio", divider_ratio);
        need("supply_current_ua", supply_current_ua);
        need("gate_charge_pc", gate_charge_pc);
        need("switch_ohms", switch_ohms);
        need("switch_capacitance_pf", switch_capacitance_pf);
        need("temperature_c", temperature_c);
        need("vref_v", vref_v);
        need("vin", vin);
        need("stop_us", stop_us);
        optional("rload_ohms", 10e3, rload_ohms);
        optional("sink_ua", 0.0, sink_ua);
        optional("sink_us", 1e9, sink_us);
        optional("release_us", 25.0, release_us);
        optional("step_ns", 1.0, step_ns);
        optional("tone_mv", 0.0, tone_mv);
        for (k = 1; k <= 8; k = k + 1) optional($sformatf("tone%0d_khz", k), 0.0, tone_khz[k]);
        if (!$value$plusargs("records=%s", records_path)) begin
            $display("error: +records= is missing");
            missing = missing + 1;
        end
        if (missing > 0) $fatal(1, "%0d plusargs missing", missing);

        slope_v_per_ns     = ramp_slope_v_per_us * 1e-3;
        gm                 = amplifier_gm_us * 1e-6;
        rout               = amplifier_rout_mohm * 1e6;
        offset             = amplifier_offset_mv * 1e-3;
        amplifier_current  = amplifier_current_ua * 1e-6;
        r1                 = r1_kohm * 1e3;
        c1                 = c1_pf * 1e-12;
        c2                 = c2_pf * 1e-12;
        supply_current     = supply_current_ua * 1e-6;
        gate_charge        = gate_charge_pc * 1e-12;
        switch_capacitance = switch_capacitance_pf * 1e-12;
        sink_current       = sink_ua * 1e-6;
        sink_start_ns      = sink_us * 1e3;
        release_ns         = release_us * 1e3;

        records = $fopen(records_path, "w");
        if (records == 0) $fatal(1, "cannot write %s", records_path);
        $fdisplay(records, "start_ns,end_ns,vout_v,vout_min_v,vout_max_v,vc_v,fb_v,vref_v,duty,idle_ns,coil_peak_a,",
                  "source_w,load_w,harvester_w,coil_w,core_w,rectifier_w,switch_w,controller_w,driver_w,stored_w,threshold_v");
    end

    // -----------------------------------------------------------------------
    // Time step and reference
    // -----------------------------------------------------------------------

    real tone_sum;

    initial begin
        wait (missing == 0 && step_ns > 0.0);
        forever begin
            #(step_ns);
            tone_sum = 0.0;
            for (k = 1; k <= 8; k = k + 1)
                if (tone_khz[k] > 0.0)
                    tone_sum = tone_sum + $sin(2.0 * 3.14159265358979 * tone_khz[k] * 1e-6 * $realtime);
            vref = vref_v + 1e-3 * tone_mv * tone_sum;
            tick = !tick;
        end
    end

    // -----------------------------------------------------------------------
    // Cycle records
    // -----------------------------------------------------------------------

    // integrals over the cycle, taken at each tick
    real cycle_start, last_time, span;
    real sum_vout, sum_vc, sum_fb, sum_vref, on_time, idle_time, low, high, peak;
    real start_energy [0:9];

    real energy_now [0:9];

    task automatic take_energies();
        energy_now[0] = energy_source;
        energy_now[1] = energy_load;
        energy_now[2] = energy_harvester;
        energy_now[3] = energy_coil;
        energy_now[4] = energy_core;
        energy_now[5] = energy_rectifier;
        energy_now[6] = energy_switch;
        energy_now[7] = energy_supply;
        energy_now[8] = energy_driver;
        energy_now[9] = energy_stored;
    endtask

    task automatic open_cycle();
        cycle_start = $realtime;
        last_time   = $realtime;
        sum_vout    = 0.0;
        sum_vc      = 0.0;
        sum_fb      = 0.0;
        sum_vref    = 0.0;
        on_time     = 0.0;
        idle_time   = 0.0;
        low         = vout;
        high        = vout;
        peak        = 0.0;
        take_energies();
        for (k = 0; k <= 9; k = k + 1) start_energy[k] = energy_now[k];
    endtask

    initial open_cycle();

    task automatic accumulate();
        span      = $realtime - last_time;
        last_time = $realtime;
        sum_vout  = sum_vout + vout * span;
        sum_vc    = sum_vc + vc * span;
        sum_fb    = sum_fb + fb * span;
        sum_vref  = sum_vref + vref * span;
        if (gate) on_time = on_time + span;
        if (!gate && v_switch <= vout + 0.1) idle_time = idle_time + span;
        if (vout < low) low = vout;
        if (vout > high) high = vout;
        if (i_coil > peak) peak = i_coil;
    endtask

    always @(tick) accumulate();

    real length;

    // The stretch since the last tick is added first, so that each mean
    // covers its whole cycle.
    always @(posedge clk) begin
        accumulate();
        length = $realtime - cycle_start;
        if (length > 0.0) begin
            take_energies();
            $fwrite(records, "%.4f,%.4f,%.7f,%.7f,%.7f,%.6f,%.7f,%.7f,%.5f,%.3f,%.6e",
                    cycle_start, $realtime, sum_vout / length, low, high, sum_vc / length,
                    sum_fb / length, sum_vref / length, on_time / length, idle_time, peak);
            for (k = 0; k <= 9; k = k + 1)
                $fwrite(records, ",%.6e", (energy_now[k] - start_energy[k]) / (length * 1e-9));
            $fwrite(records, ",%.5f\n", threshold);
        end
        open_cycle();
    end

    initial begin
        wait (missing == 0 && stop_us > 0.0);
        #(stop_us * 1e3);
        $fclose(records);
        $finish;
    end

endmodule
