`timescale 1ns / 1ps

// every corner-dependent number is a plusarg from the model bench's block runs, and a missing
// one stops the simulation, so the model never runs on a value that no run gave it
module maaload_model (
    input  logic        reset,
    input  real         vdda,
    input  real         vccd,
    output logic        done,
    output logic [63:0] word
);

    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam real STEP_NS = 1.0;
    // lowest supply of the kit's sky130_fd_sc_hd timing libraries
    localparam real LOGIC_MIN_V = 1.28;

    // timing unit
    real resistor_ohm;
    real bias_vgs_v;
    real stage_ratio;
    real stage_cap_ff [1:2];
    real switch_v [1:2];
    real start_logic_ns;
    real evaluate_logic_ns;
    real precharge_logic_ns;
    real gap_ns;
    real resistor_scale;

    // cells and sense amplifier
    real temperature_c;
    real wordline_drop_v;
    real coupling;
    real gate_gain;
    real specific_ua;
    real threshold_v;
    real slope;
    real trip_ratio;

    // stored state, floating-gate offsets from vdda with the array idle
    real cell_offset_v [0:63];
    real reference_offset_v [0:15];

    logic pre;
    logic sae;
    logic dout;
    logic rd_en;
    logic [15:0] row;
    logic [3:0] col;

    sequencer core (
        .clk   (pre),
        .reset (reset),
        .dout  (dout),
        .row   (row),
        .col   (col),
        .rd_en (rd_en),
        .done  (done),
        .word  (word)
    );

    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "maaload_model: plusarg %s is missing", name);
        return value;
    endfunction

    initial begin
        resistor_ohm       = plusarg("resistor_ohm");
        bias_vgs_v         = plusarg("bias_vgs_v");
        stage_ratio        = plusarg("stage_ratio");
        stage_cap_ff[1]    = plusarg("stage1_cap_ff");
        stage_cap_ff[2]    = plusarg("stage2_cap_ff");
        switch_v[1]        = plusarg("stage1_switch_v");
        switch_v[2]        = plusarg("stage2_switch_v");
        start_logic_ns     = plusarg("start_logic_ns");
        evaluate_logic_ns  = plusarg("evaluate_logic_ns");
        precharge_logic_ns = plusarg("precharge_logic_ns");
        gap_ns             = plusarg("gap_ns");
        temperature_c      = plusarg("temperature_c");
        wordline_drop_v    = plusarg("wordline_drop_v");
        coupling           = plusarg("coupling");
        gate_gain          = plusarg("gate_gain");
        specific_ua        = plusarg("specific_ua");
        threshold_v        = plusarg("threshold_v");
        slope              = plusarg("slope");
        trip_ratio         = plusarg("trip_ratio");
        // R(T)/R(27 C) of the bias resistor, 1 unless a bench applies the kit's temperature law
        if (!$value$plusargs("resistor_scale=%f", resistor_scale))
            resistor_scale = 1.0;
    end

    // stored state
    task automatic store_cell(input logic [5:0] index, input real offset_v);
        cell_offset_v[index] = offset_v;
    endtask

    task automatic store_reference(input logic [3:0] row_index, input real offset_v);
        reference_offset_v[row_index] = offset_v;
    endtask

    // bias current (vdda - vgs) / R, and the ramp of a stage from vdda to its restoring threshold
    // (ff times V over uA gives ns)
    function automatic real bias_ua();
        return 1.0e6 * (vdda - bias_vgs_v) / (resistor_ohm * resistor_scale);
    endfunction

    function automatic real ramp_ns(input int stage);
        return stage_cap_ff[stage] * (vdda - switch_v[stage]) / (stage_ratio * bias_ua());
    endfunction

    function automatic real start_ns();
        return start_logic_ns + ramp_ns(2);
    endfunction

    function automatic real evaluate_ns();
        return evaluate_logic_ns + ramp_ns(1);
    endfunction

    function automatic real precharge_ns();
        return precharge_logic_ns + ramp_ns(2);
    endfunction

    // read current, EKV interpolation in the floating gate's source-gate voltage during the read
    function automatic real read_ua(input real offset_v);
        real thermal_v;
        real gate_v;
        thermal_v = BOLTZMANN_OVER_Q * (temperature_c + 273.15);
        gate_v = coupling * wordline_drop_v - gate_gain * offset_v;
        return specific_ua * ($ln(1.0 + $exp((gate_v - threshold_v) / (2.0 * slope * thermal_v))) ** 2);
    endfunction

    function automatic int selected_row();
        for (int i = 0; i < 16; i++)
            if (row[i]) return i;
        return -1;
    endfunction

    function automatic int selected_column();
        for (int i = 0; i < 4; i++)
            if (col[i]) return i;
        return -1;
    endfunction

    // 1 where the selected cell's current exceeds the trip point set by its row's reference
    function automatic logic decision();
        int r;
        int c;
        r = selected_row();
        c = selected_column();
        if (!rd_en || r < 0 || c < 0)
            return 1'b0;
        return read_ua(cell_offset_v[4 * r + c]) > trip_ratio * read_ua(reference_offset_v[r]);
    endfunction

    // a phase that reset or done cuts short, checked every nanosecond
    task automatic hold(input real duration_ns, output logic cut);
        real left;
        left = duration_ns;
        cut = 1'b0;
        while (left > 0.0) begin
            if (reset || done) begin
                cut = 1'b1;
                return;
            end
            if (left < STEP_NS) begin
                #(left);
                left = 0.0;
            end else begin
                #(STEP_NS);
                left = left - STEP_NS;
            end
        end
        cut = reset || done;
    endtask

    // timing unit, parked in precharge under reset and after done, and held there while the
    // bias has no headroom or the logic no supply
    initial begin : timing_unit
        logic cut;
        pre = 1'b1;
        sae = 1'b0;
        dout = 1'b0;
        forever begin
            pre = 1'b1;
            sae = 1'b0;
            // done parks the sense output at vssa
            if (done) dout = 1'b0;
            wait (!reset && !done);
            if (bias_ua() <= 0.0 || vccd < LOGIC_MIN_V) begin
                wait (reset);
                continue;
            end
            hold(start_ns() - gap_ns, cut);
            while (!cut) begin
                pre = 1'b0;
                hold(gap_ns, cut);
                if (cut) break;
                sae = 1'b1;
                dout = decision();
                hold(evaluate_ns() - gap_ns, cut);
                if (cut) break;
                sae = 1'b0;
                hold(gap_ns, cut);
                if (cut) break;
                pre = 1'b1;
                hold(precharge_ns() - gap_ns, cut);
            end
        end
    end

endmodule
