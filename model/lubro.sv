// ---------------------------------------------------------------------------
// lubro.sv  real-number model of LUBRO and its boost stage
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every voltage is in V, current in A, resistance in ohm, capacitance in F
// and every time in ns, as $realtime gives it. Block parameters enter as
// real ports that stay constant through a run.

// ---------------------------------------------------------------------------
// Ramp oscillator
// ---------------------------------------------------------------------------

// The ramp rises from zero at slope S. When it reaches V_H the clock pulses
// for t_p and the ramp is reset, so the period is V_H / S + t_p. The
// comparator delay of the real oscillator is folded into V_H.
module oscillator (
    input  real  frequency_mhz,
    input  real  slope_v_per_ns,
    input  real  pulse_ns,
    output logic clk,
    output real  ramp_start,
    output real  threshold
);
    initial begin
        wait (frequency_mhz > 0.0 && slope_v_per_ns > 0.0);
        forever begin
            threshold  = slope_v_per_ns * (1e3 / frequency_mhz - pulse_ns);
            clk        = 1'b0;
            ramp_start = $realtime;
            #(threshold / slope_v_per_ns);
            clk = 1'b1;
            #(pulse_ns);
        end
    end
endmodule

// ---------------------------------------------------------------------------
// PWM comparator with level shift
// ---------------------------------------------------------------------------

// set rises t_d after the ramp passes the shifted level and falls t_d after
// the reset. The follower gives the level a gain g below one from VC:
// level = VC_0 - V_S + g (VC - VC_0), with V_S taken at VC_0. The crossing
// is taken from the ramp's own equation, so it does not depend on the tick.
module pwm_comparator (
    input  logic tick,
    input  logic clk,
    input  real  ramp_start,
    input  real  slope_v_per_ns,
    input  real  vc,
    input  real  level_shift,
    input  real  shift_vc,
    input  real  shift_gain,
    input  real  delay_ns,
    output logic set
);
    real level;
    real crossing;
    bit  crossed;

    initial begin
        set     = 1'b0;
        crossed = 1'b0;
    end

    always @(posedge clk) begin
        crossed = 1'b0;
        set <= #(delay_ns) 1'b0;
    end

    always @(tick) begin
        level = shift_vc - level_shift + shift_gain * (vc - shift_vc);
        if (!clk && !crossed && slope_v_per_ns * ($realtime - ramp_start) >= level) begin
            crossed  = 1'b1;
            crossing = ramp_start + (level > 0.0 ? level / slope_v_per_ns : 0.0);
            set <= #(crossing + delay_ns - $realtime) 1'b1;
        end
    end
endmodule

// ---------------------------------------------------------------------------
// Latch, set blanking and driver
// ---------------------------------------------------------------------------

// The clock resets the latch and starts the blanking timer. set is taken only
// once the timer has run out, which bounds the duty. The switch follows the
// latch after the driver's own delays.
module gate_driver (
    input  logic clk,
    input  logic set,
    input  logic en,
    input  real  blanking_ns,
    input  real  on_delay_ns,
    input  real  off_delay_ns,
    output logic gate
);
    logic armed;
    logic q;

    initial begin
        armed = 1'b0;
        q     = 1'b0;
        gate  = 1'b0;
    end

    always @(posedge clk) armed <= 1'b0;
    always @(negedge clk) armed <= #(blanking_ns) 1'b1;

    always @(clk or en or set or armed) begin
        if (clk || !en)
            q = 1'b0;
        else if (set && armed)
            q = 1'b1;
    end

    always @(posedge q) gate <= #(on_delay_ns) 1'b1;
    always @(negedge q) gate <= #(off_delay_ns) 1'b0;
endmodule

// ---------------------------------------------------------------------------
// Error amplifier with R1 C1 C2
// ---------------------------------------------------------------------------

// i = I_max tanh(gm (fb - vref - V_os) / I_max) - (VC - V_bal) / R_out
// C2 dVC/dt = i - (VC - V_z) / R1,  C1 dV_z/dt = (VC - V_z) / R1
// While EN is low, VC and the zero node are held at the rail.
module error_amplifier (
    input  logic tick,
    input  logic en,
    input  real  vdd,
    input  real  vref,
    input  real  fb,
    input  real  gm,
    input  real  rout,
    input  real  offset,
    input  real  current,
    input  real  balance,
    input  real  r1,
    input  real  c1,
    input  real  c2,
    output real  vc
);
    real vzero;
    real last;
    real dt;
    real output_current;
    real zero_current;

    initial begin
        vc    = 0.0;
        vzero = 0.0;
        last  = 0.0;
    end

    always @(tick) begin
        dt   = ($realtime - last) * 1e-9;
        last = $realtime;
        if (!en) begin
            vc    = vdd;
            vzero = vdd;
        end else begin
            output_current = current * $tanh(gm * (fb - vref - offset) / current)
                           - (vc - balance) / rout;
            zero_current   = (vc - vzero) / r1;
            vc    = vc + dt * (output_current - zero_current) / c2;
            vzero = vzero + dt * zero_current / c1;
            if (vc > vdd) vc = vdd;
            if (vc < 0.0) vc = 0.0;
        end
    end
endmodule

// ---------------------------------------------------------------------------
// Controller
// ---------------------------------------------------------------------------

// The controller draws its measured supply current from the rail, divider
// included, and the driver draws the gate charge at each turn-on.
module lubro (
    input  logic tick,
    input  logic en,
    input  real  vout,
    input  real  vref,
    input  real  frequency_mhz,
    input  real  slope_v_per_ns,
    input  real  pulse_ns,
    input  real  pwm_delay_ns,
    input  real  level_shift,
    input  real  shift_vc,
    input  real  shift_gain,
    input  real  blanking_ns,
    input  real  on_delay_ns,
    input  real  off_delay_ns,
    input  real  gm,
    input  real  rout,
    input  real  offset,
    input  real  amplifier_current,
    input  real  balance,
    input  real  r1,
    input  real  c1,
    input  real  c2,
    input  real  divider_ratio,
    input  real  supply_current,
    input  real  gate_charge,
    output logic clk,
    output logic gate,
    output real  vc,
    output real  fb,
    output real  ramp_start,
    output real  threshold,
    output real  supply_charge,
    output real  driver_charge
);
    logic set;
    real  last;

    assign fb = divider_ratio * vout;

    oscillator clock (
        .frequency_mhz (frequency_mhz), .slope_v_per_ns (slope_v_per_ns), .pulse_ns (pulse_ns),
        .clk (clk), .ramp_start (ramp_start), .threshold (threshold)
    );

    pwm_comparator comparator (
        .tick (tick), .clk (clk), .ramp_start (ramp_start), .slope_v_per_ns (slope_v_per_ns),
        .vc (vc), .level_shift (level_shift), .shift_vc (shift_vc), .shift_gain (shift_gain),
        .delay_ns (pwm_delay_ns), .set (set)
    );

    gate_driver driver (
        .clk (clk), .set (set), .en (en), .blanking_ns (blanking_ns),
        .on_delay_ns (on_delay_ns), .off_delay_ns (off_delay_ns), .gate (gate)
    );

    error_amplifier amplifier (
        .tick (tick), .en (en), .vdd (vout), .vref (vref), .fb (fb),
        .gm (gm), .rout (rout), .offset (offset), .current (amplifier_current),
        .balance (balance), .r1 (r1), .c1 (c1), .c2 (c2), .vc (vc)
    );

    // charge drawn from the rail
    initial begin
        supply_charge = 0.0;
        driver_charge = 0.0;
        last          = 0.0;
    end

    always @(tick) begin
        supply_charge = supply_charge + supply_current * ($realtime - last) * 1e-9;
        last          = $realtime;
    end

    always @(posedge gate) driver_charge = driver_charge + gate_charge;
endmodule

// ---------------------------------------------------------------------------
// Boost stage of the bench
// ---------------------------------------------------------------------------

// Harvester behind 5 ohm, coil of 22 uH with 0.5 ohm and 5.53 kohm of core
// loss across it, switch, Schottky rectifier, 100 nF, load and sink, and the
// pre-charge that stands in for cold start.
//
// Coil current i and switch node v advance by backward Euler. The diode's
// junction voltage is the one unknown: v follows from it through the series
// resistance, i from v through the coil, and Newton's method drives the
// switch node's current sum to zero. The rail advances explicitly because
// its time constants are far above the step.
module boost_stage (
    input  logic tick,
    input  logic gate,
    input  real  vin,
    input  real  rload,
    input  real  sink_current,
    input  real  sink_start_ns,
    input  real  release_ns,
    input  real  temperature_c,
    input  real  switch_ohms,
    input  real  switch_capacitance,
    input  real  supply_charge,
    input  real  driver_charge,
    output logic en,
    output real  vout,
    output real  v_switch,
    output real  i_coil,
    output real  i_rectifier,
    output real  energy_source,
    output real  energy_harvester,
    output real  energy_coil,
    output real  energy_core,
    output real  energy_rectifier,
    output real  energy_switch,
    output real  energy_load,
    output real  energy_supply,
    output real  energy_driver,
    output real  energy_stored
);
    // bench parts
    localparam real HARVESTER_OHMS  = 5.0;
    localparam real COIL_HENRY      = 22e-6;
    localparam real COIL_OHMS       = 0.5;
    localparam real CORE_OHMS       = 5.53e3;
    localparam real STORE_FARAD     = 100e-9;
    localparam real PRECHARGE_V     = 1.75;
    localparam real PRECHARGE_NS    = 5e3;
    localparam real PRECHARGE_OHMS  = 1.0;
    localparam real SINK_EDGE_NS    = 100.0;
    localparam real SWITCH_OFF_OHMS = 1e12;

    // Schottky rectifier, as the bench's diode model
    localparam real DIODE_IS     = 1.6e-8;
    localparam real DIODE_N      = 1.05;
    localparam real DIODE_RS     = 1.0;
    localparam real DIODE_CJO    = 1e-12;
    localparam real DIODE_EG     = 0.69;
    localparam real DIODE_XTI    = 2.0;
    localparam real BOLTZMANN_Q  = 8.617333e-5;
    localparam real NOMINAL_K    = 300.15;

    real saturation;
    real thermal;
    real node_farad;
    real last;
    real dt;
    real junction;
    real last_supply;
    real last_driver;
    logic switch_on;

    initial begin
        switch_on        = 1'b0;
        en               = 1'b0;
        vout             = 0.0;
        v_switch         = 0.0;
        i_coil           = 0.0;
        i_rectifier      = 0.0;
        junction         = 0.0;
        last             = 0.0;
        last_supply      = 0.0;
        last_driver      = 0.0;
        energy_source    = 0.0;
        energy_harvester = 0.0;
        energy_coil      = 0.0;
        energy_core      = 0.0;
        energy_rectifier = 0.0;
        energy_switch    = 0.0;
        energy_load      = 0.0;
        energy_supply    = 0.0;
        energy_driver    = 0.0;
        energy_stored    = 0.0;
    end

    // diode saturation current at the corner's temperature
    always @(temperature_c) begin
        thermal    = BOLTZMANN_Q * (temperature_c + 273.15);
        saturation = DIODE_IS
                   * $pow((temperature_c + 273.15) / NOMINAL_K, DIODE_XTI / DIODE_N)
                   * $exp(((temperature_c + 273.15) / NOMINAL_K - 1.0) * DIODE_EG / (DIODE_N * thermal));
        node_farad = switch_capacitance + DIODE_CJO;
    end

    function automatic real diode_current(input real vj);
        real x;
        x = vj / (DIODE_N * thermal);
        if (x > 60.0) x = 60.0;
        return saturation * ($exp(x) - 1.0);
    endfunction

    function automatic real diode_slope(input real vj);
        real x;
        x = vj / (DIODE_N * thermal);
        if (x > 60.0) x = 60.0;
        return saturation * $exp(x) / (DIODE_N * thermal);
    endfunction

    // one backward-Euler step of coil and switch node
    real g_switch;
    real g_node;
    real coil_gain;
    real coil_term;
    real v_node;
    real v_coil_in;
    real i_next;
    real residual;
    real slope;
    real low;
    real high;
    real step;
    integer iteration;

    task automatic node_state(input real vj);
        v_node    = vout + vj + DIODE_RS * diode_current(vj);
        i_next    = (COIL_HENRY / dt * i_coil + vin / (HARVESTER_OHMS * g_node)
                    - v_node * (1.0 - 1.0 / (CORE_OHMS * g_node))) / coil_gain;
        v_coil_in = (vin / HARVESTER_OHMS - i_next + v_node / CORE_OHMS) / g_node;
        residual  = node_farad * (v_node - v_switch) / dt - i_next
                  - (v_coil_in - v_node) / CORE_OHMS + diode_current(vj) + v_node * g_switch;
    endtask

    function automatic real node_slope(input real vj);
        real dv_dvj;
        real di_dv;
        real dvci_dv;
        dv_dvj  = 1.0 + DIODE_RS * diode_slope(vj);
        di_dv   = -(1.0 - 1.0 / (CORE_OHMS * g_node)) / coil_gain;
        dvci_dv = (-di_dv + 1.0 / CORE_OHMS) / g_node;
        return (node_farad / dt - di_dv - (dvci_dv - 1.0) / CORE_OHMS + g_switch) * dv_dvj
             + diode_slope(vj);
    endfunction

    task automatic advance();
        real precharge;
        real load_current;
        real i_harvester;
        real p_harvester;

        g_switch  = switch_on ? 1.0 / switch_ohms : 1.0 / SWITCH_OFF_OHMS;
        g_node    = 1.0 / HARVESTER_OHMS + 1.0 / CORE_OHMS;
        coil_gain = COIL_HENRY / dt + COIL_OHMS + 1.0 / g_node;

        // bracketed Newton on the junction voltage
        low  = -4.0;
        high = 1.0;
        for (iteration = 0; iteration < 60; iteration = iteration + 1) begin
            node_state(junction);
            if (residual > 0.0) high = junction; else low = junction;
            step = residual / node_slope(junction);
            if (step < 1e-12 && step > -1e-12) break;
            junction = junction - step;
            if (junction <= low || junction >= high) junction = 0.5 * (low + high);
        end
        node_state(junction);
        if (iteration == 60 && (residual > 1e-9 || residual < -1e-9))
            $fatal(1, "switch node did not converge at %0.3f ns", $realtime);

        i_coil      = i_next;
        v_switch    = v_node;
        i_rectifier = diode_current(junction);

        // rail
        precharge = ($realtime < release_ns)
                  ? (PRECHARGE_V * ($realtime < PRECHARGE_NS ? $realtime / PRECHARGE_NS : 1.0) - vout) / PRECHARGE_OHMS
                  : 0.0;
        load_current = vout / rload
                     + sink_current * ($realtime < sink_start_ns ? 0.0
                                       : ($realtime > sink_start_ns + SINK_EDGE_NS ? 1.0
                                          : ($realtime - sink_start_ns) / SINK_EDGE_NS));
        energy_load   = energy_load + vout * load_current * dt;
        energy_supply = energy_supply + vout * (supply_charge - last_supply);
        energy_driver = energy_driver + vout * (driver_charge - last_driver);
        vout = vout + (dt * (i_rectifier + precharge - load_current)
                       - (supply_charge - last_supply) - (driver_charge - last_driver)) / STORE_FARAD;
        last_supply = supply_charge;
        last_driver = driver_charge;

        // losses
        i_harvester      = (vin - v_coil_in) / HARVESTER_OHMS;
        energy_source    = energy_source + vin * i_harvester * dt;
        energy_harvester = energy_harvester + i_harvester * i_harvester * HARVESTER_OHMS * dt;
        energy_coil      = energy_coil + i_coil * i_coil * COIL_OHMS * dt;
        energy_core      = energy_core + (v_coil_in - v_switch) * (v_coil_in - v_switch) / CORE_OHMS * dt;
        energy_rectifier = energy_rectifier + i_rectifier * (v_switch - vout) * dt;
        energy_switch    = energy_switch + v_switch * v_switch * g_switch * dt;
        energy_stored    = 0.5 * (STORE_FARAD * vout * vout + COIL_HENRY * i_coil * i_coil
                                  + node_farad * v_switch * v_switch);
    endtask

    // The step runs at every tick and at every switch edge, so that each
    // edge falls exactly on a step boundary. The step up to an edge still
    // sees the switch as it was.
    always @(tick or gate) begin
        dt = ($realtime - last) * 1e-9;
        if (dt > 0.0) begin
            advance();
            last = $realtime;
        end
        switch_on = gate;
        en = ($realtime >= release_ns);
    end
endmodule
