// ============================================================================
// channel.sv          Real-number model of the readout channel
// ============================================================================

`timescale 1ns / 1ps

module channel_model (
    input  logic       clk,
    input  logic       pd,
    input  logic [4:0] wait_clocks,
    input  logic [1:0] gain,
    input  real        rb,
    input  real        csens,
    input  real        dr_ppm,
    output real        vsens,
    output real        vam,
    output real        vout,
    output logic [6:0] bias,
    output logic [7:0] dac,
    output logic       half,
    output logic       done,
    output logic       err
);

    // ------------------------------------------------------------------------
    // Parameters, nominal
    // ------------------------------------------------------------------------
    localparam int  INDICES = 60;
    localparam real LSB     = 0.2 / 256.0;

    real ib            = 60e-9;
    real ir_err [INDICES];
    real ir_open       = 1.05;
    real ir_knee       = 0.1;
    real bias_tau      = 6e-6;

    real vref          = 0.55;
    real dac_offset    = 0.0;
    real dac_bit [8];
    real dac_half      = LSB / 2.0;
    real vam_pd        = 0.0;

    real gain_err_8    = 0.0;
    real gain_err_32   = 0.0;
    real gain_err_128  = 0.0;
    real offset_8      = 0.0;
    real offset_32     = 0.0;
    real offset_128    = 0.0;
    real amp_tau       = 1e-6;
    real loop_tau      = 6e-6;
    real vout_max      = 1.0;
    real vout_min      = -1.0;
    real vout_pd       = 0.0;

    real cmp_offset    = 0.0;
    real cmp_delay     = 20e-9;
    real q_pd          = 0.0;

    real noise_density = 2.4e-6;
    real noise_band    = 100.0;
    real noise_seed    = 1.0;
    real step_time     = 50e-9;

    bit  loaded = 1'b0;

    initial begin
        for (int i = 0; i < INDICES; i++) ir_err[i] = 0.0;
        for (int k = 0; k < 8; k++) dac_bit[k] = LSB * (2.0 ** k);
    end

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    function automatic bit set_param(input string name, input real value);
        set_param = 1'b1;
        for (int i = 0; i < INDICES; i++) begin
            if (name == $sformatf("ir_err_%0d", i)) begin
                ir_err[i] = value;
                return 1'b1;
            end
        end
        for (int k = 0; k < 8; k++) begin
            if (name == $sformatf("dac_bit_%0d", k)) begin
                dac_bit[k] = value;
                return 1'b1;
            end
        end
        // Icarus 13 compares a string with case items as vectors of unequal
        // width, so the names go through an if chain.
        if      (name == "ib"           ) ib            = value;
        else if (name == "ir_open"      ) ir_open       = value;
        else if (name == "ir_knee"      ) ir_knee       = value;
        else if (name == "bias_tau"     ) bias_tau      = value;
        else if (name == "vref"         ) vref          = value;
        else if (name == "dac_offset"   ) dac_offset    = value;
        else if (name == "dac_half"     ) dac_half      = value;
        else if (name == "vam_pd"       ) vam_pd        = value;
        else if (name == "gain_err_8"   ) gain_err_8    = value;
        else if (name == "gain_err_32"  ) gain_err_32   = value;
        else if (name == "gain_err_128" ) gain_err_128  = value;
        else if (name == "offset_8"     ) offset_8      = value;
        else if (name == "offset_32"    ) offset_32     = value;
        else if (name == "offset_128"   ) offset_128    = value;
        else if (name == "amp_tau"      ) amp_tau       = value;
        else if (name == "loop_tau"     ) loop_tau      = value;
        else if (name == "vout_max"     ) vout_max      = value;
        else if (name == "vout_min"     ) vout_min      = value;
        else if (name == "vout_pd"      ) vout_pd       = value;
        else if (name == "cmp_offset"   ) cmp_offset    = value;
        else if (name == "cmp_delay"    ) cmp_delay     = value;
        else if (name == "q_pd"         ) q_pd          = value;
        else if (name == "noise_density") noise_density = value;
        else if (name == "noise_band"   ) noise_band    = value;
        else if (name == "noise_seed"   ) noise_seed    = value;
        else if (name == "step_time"    ) step_time     = value;
        else set_param = 1'b0;
    endfunction

    integer seed;

    initial begin
        string          file;
        string          name;
        real            value;
        integer         handle;
        integer         fields;
        integer         count;
        integer         number;
        reg [8*256-1:0] line;

        count = 0;
        if ($value$plusargs("model_params=%s", file)) begin
            handle = $fopen(file, "r");
            if (handle == 0) $fatal(1, "model: cannot open %s", file);
            number = 0;
            while ($fgets(line, handle)) begin
                number++;
                name   = "";
                fields = $sscanf(line, "%s %g", name, value);
                if (fields <= 0 || name == "" || name.substr(0, 0) == "#") continue;
                if (fields != 2) $fatal(1, "model: %s:%0d: no value", file, number);
                if (!set_param(name, value))
                    $fatal(1, "model: %s:%0d: unknown parameter %s", file, number, name);
                count++;
            end
            $fclose(handle);
            $display("model: %0d parameters from %s", count, file);
        end

        if (!$value$plusargs("model_seed=%d", seed)) seed = integer'(noise_seed);
        if (step_time <= 0.0 || amp_tau <= 0.0 || bias_tau <= 0.0 || loop_tau <= 0.0)
            $fatal(1, "model: time constants must be positive");
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Calibration logic
    // ------------------------------------------------------------------------
    logic       q = 1'b0;
    logic [1:0] amp_gain;

    calib logic_search (
        .clk         (clk),
        .pd          (pd),
        .wait_clocks (wait_clocks),
        .gain        (gain),
        .q           (q),
        .bias        (bias),
        .dac         (dac),
        .half        (half),
        .amp_gain    (amp_gain),
        .done        (done),
        .err         (err)
    );

    // ------------------------------------------------------------------------
    // Sensor current from the bias code
    // ------------------------------------------------------------------------
    // The pins give IR = Ib·5^c·1.121^f. Each linear index L = 14c + f has
    // its own measured error; codes that the logic never drives have none.
    function automatic real ir_code(input logic [6:0] code);
        int  coarse;
        int  fine;
        int  index;
        real scale;
        coarse = (code[6:5] == 2'b00) ? 0 : (code[6:5] == 2'b01) ? 1 : 2;
        fine   = code[4:0];
        scale  = (5.0 ** coarse) * (1.121 ** fine);
        index  = 14 * coarse + fine;
        if ((coarse < 2 && fine >= 14) || index >= INDICES) return ib * scale;
        return ib * scale * (1.0 + ir_err[index]);
    endfunction

    // ------------------------------------------------------------------------
    // DAC
    // ------------------------------------------------------------------------
    function automatic real vam_code(input logic [7:0] code, input logic half_bit);
        real level;
        level = vref + dac_offset + (half_bit ? dac_half : 0.0);
        for (int k = 0; k < 8; k++) if (code[k]) level += dac_bit[k];
        return level;
    endfunction

    // ------------------------------------------------------------------------
    // Second stage gain and offset
    // ------------------------------------------------------------------------
    function automatic real gain_of(input logic [1:0] setting);
        case (setting)
            2'b00:   return 8.0 * (1.0 + gain_err_8);
            2'b01:   return 32.0 * (1.0 + gain_err_32);
            default: return 128.0 * (1.0 + gain_err_128);
        endcase
    endfunction

    function automatic real offset_of(input logic [1:0] setting);
        case (setting)
            2'b00:   return offset_8;
            2'b01:   return offset_32;
            default: return offset_128;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Input noise
    // ------------------------------------------------------------------------
    // Samples at twice the band edge with the band's rms, joined by straight
    // lines, so that the wide-band density of .noise never reaches the
    // transient.
    real noise_prev = 0.0;
    real noise_next = 0.0;
    real noise_time = 0.0;
    real noise      = 0.0;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------------------
    // Time steps
    // ------------------------------------------------------------------------
    real now;
    real wake_time = 0.0;
    real level_bias;
    real level_loop;
    real sigma;
    real interval;

    initial begin
        vsens = 0.0;
        vam   = 0.0;
        vout  = 0.0;
    end

    always @(negedge pd) wake_time = $realtime * 1e-9;

    always begin
        real resistance;
        real current;
        real source;
        real conductance;
        real settled;
        real tau;
        real target;
        real decay;

        wait (loaded);
        now = $realtime * 1e-9;

        // noise
        interval = 1.0 / (2.0 * noise_band);
        sigma    = noise_density * $sqrt(noise_band);
        if (now >= noise_time) begin
            noise_prev = (noise_time == 0.0) ? sigma * normal() : noise_next;
            noise_next = sigma * normal();
            noise_time = noise_time + interval;
        end
        noise = noise_next + (noise_prev - noise_next) * (noise_time - now) / interval;

        // sensor: C·dV/dt = IR - V/(Rb·(1 + dR/Rb)), IR cut by the compliance
        resistance = rb * (1.0 + dr_ppm * 1e-6);
        if (pd) begin
            current    = 0.0;
            level_bias = 0.0;
            level_loop = 0.0;
        end else begin
            level_bias = 1.0 - $exp(-(now - wake_time) / bias_tau);
            level_loop = 1.0 - $exp(-(now - wake_time) / loop_tau);
            current    = ir_code(bias) * level_bias;
        end
        if (vsens >= ir_open) begin
            source      = 0.0;
            conductance = 1.0 / resistance;
        end else if (vsens > ir_open - ir_knee) begin
            source      = current * ir_open / ir_knee;
            conductance = 1.0 / resistance + current / ir_knee;
        end else begin
            source      = current;
            conductance = 1.0 / resistance;
        end
        settled = source / conductance;
        tau     = csens / conductance;
        decay   = (tau > 0.0) ? $exp(-step_time / tau) : 0.0;
        vsens   = settled + (vsens - settled) * decay;

        // DAC
        vam = pd ? vam_pd : vam_code(dac, half);

        // second stage, first order into its swing
        if (pd) begin
            vout = vout_pd;
        end else begin
            target = gain_of(amp_gain) * level_loop
                   * (vsens - vam - offset_of(amp_gain) + noise);
            if (target > vout_max) target = vout_max;
            if (target < vout_min) target = vout_min;
            vout = target + (vout - target) * $exp(-step_time / amp_tau);
        end

        #(step_time * 1e9);
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // It evaluates while clk is low and its latch holds q through the rising
    // edge. done stops its clock, so q then keeps the last decision.
    always @(negedge clk or posedge pd) begin
        if (pd) q <= (q_pd > 0.5);
        else if (!done) q <= #(cmp_delay * 1e9) (vout > cmp_offset);
    end

endmodule
