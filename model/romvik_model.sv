// Real-number model of the Romvik analog channel, stepped every 5 ns.
// Each code sets the oscillator's frequency and the drive amplitude at DRV, the bridge turns that into an
// output amplitude through the coil's impedance and the amplifier's finite loop gain, and the peak holder
// follows the crest with an exponential attack law. The comparator weighs the held peak against the
// array's top plate at each falling edge of CLK. Every parameter comes from block simulations at one
// corner (model/characterise.py) and is read from the file named by +model_params.

`timescale 1ns / 1ps

module romvik_model #(
    parameter real RP_OHM = 1800.0,
    parameter real L_H    = 6.37e-6,
    parameter real C_F    = 39.8e-12
) (
    input  logic        clk,
    input  logic        en,
    input  logic        test,
    input  logic        tsel,
    input  logic        osc_en,
    input  logic        hold_rst,
    input  logic        freeze,
    input  logic [22:0] sw,
    input  logic        adc_en,
    input  logic        dac_rst,
    input  logic [8:0]  dac,
    output real         vpeak,
    output logic        comp
);

    localparam real Pi       = 3.141592653589793;
    localparam real StepS    = 5e-9;
    localparam int  MaxGrid  = 64;
    localparam int  MaxLevel = 8;

    // coil fixture: pads and bond wires of the board
    localparam real PadF  = 2e-12;
    localparam real BondH = 1e-9;

    // oscillator
    real gm_s [0:23];
    real c_fixed_f, c_unit_f;
    real drive_amp_v [0:23];

    // bridge
    real rref_ohm, rd_ohm, cin_f, cout_f, gpeak_s;
    real test_lo_ohm, test_hi_ohm;
    real grid_hz [0:MaxGrid-1];
    real av_re [0:MaxGrid-1], av_im [0:MaxGrid-1];
    real zo_re [0:MaxGrid-1], zo_im [0:MaxGrid-1];
    int  grid_points;

    // holder
    real preset_v, attack_rate_v_per_s, attack_slope_v, attack_ref_hz, bleed_v_per_s;
    real level_amp_v [0:MaxLevel-1], level_target_v [0:MaxLevel-1];
    int  levels;

    // array and comparator
    real dac_floor_v, dac_lsb_v, comp_offset_v;
    bit  dac_floor_read = 1'b0, dac_lsb_read = 1'b0, comp_offset_read = 1'b0;

    // state
    real  freq_hz, drive_v, bridge_target_v, bridge_amp_v, bridge_tau_s;
    int   code;
    logic loaded = 1'b0;

    // Parameter file

    initial begin
        string file_name, name, line;
        int    fd, index;
        real   value;

        grid_points = 0;
        levels = 0;
        if (!$value$plusargs("model_params=%s", file_name)) file_name = "model/params_tt.txt";
        fd = $fopen(file_name, "r");
        if (fd == 0) begin
            $display("romvik_model: cannot open %s", file_name);
            $fatal(1);
        end
        while ($fscanf(fd, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#") begin
                void'($fgets(line, fd));
                continue;
            end
            if ($fscanf(fd, "%d %f", index, value) != 2) begin
                $display("romvik_model: unreadable line for %s in %s", name, file_name);
                $fatal(1);
            end
            if (name == "gm_s") gm_s[index] = value;
            else if (name == "c_fixed_f") c_fixed_f = value;
            else if (name == "c_unit_f") c_unit_f = value;
            else if (name == "drive_amp_v") drive_amp_v[index] = value;
            else if (name == "rref_ohm") rref_ohm = value;
            else if (name == "rd_ohm") rd_ohm = value;
            else if (name == "cin_f") cin_f = value;
            else if (name == "cout_f") cout_f = value;
            else if (name == "gpeak_s") gpeak_s = value;
            else if (name == "test_lo_ohm") test_lo_ohm = value;
            else if (name == "test_hi_ohm") test_hi_ohm = value;
            else if (name == "grid_hz") begin
                grid_hz[index] = value;
                if (index >= grid_points) grid_points = index + 1;
            end
            else if (name == "av_re") av_re[index] = value;
            else if (name == "av_im") av_im[index] = value;
            else if (name == "zo_re") zo_re[index] = value;
            else if (name == "zo_im") zo_im[index] = value;
            else if (name == "preset_v") preset_v = value;
            else if (name == "attack_rate_v_per_s") attack_rate_v_per_s = value;
            else if (name == "attack_slope_v") attack_slope_v = value;
            else if (name == "attack_ref_hz") attack_ref_hz = value;
            else if (name == "bleed_v_per_s") bleed_v_per_s = value;
            else if (name == "level_amp_v") begin
                level_amp_v[index] = value;
                if (index >= levels) levels = index + 1;
            end
            else if (name == "level_target_v") level_target_v[index] = value;
            else if (name == "dac_floor_v") begin
                dac_floor_v = value;
                dac_floor_read = 1'b1;
            end
            else if (name == "dac_lsb_v") begin
                dac_lsb_v = value;
                dac_lsb_read = 1'b1;
            end
            else if (name == "comp_offset_v") begin
                comp_offset_v = value;
                comp_offset_read = 1'b1;
            end
            else begin
                $display("romvik_model: unknown parameter %s in %s", name, file_name);
                $fatal(1);
            end
        end
        $fclose(fd);
        if (grid_points < 2 || levels < 2 || gm_s[23] <= 0.0 || rref_ohm <= 0.0) begin
            $display("romvik_model: %s lacks parameters", file_name);
            $fatal(1);
        end
        vpeak = preset_v;
        bridge_amp_v = 0.0;
        loaded = 1'b1;
    end

    // Complex arithmetic

    task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
        real d;
        d  = br * br + bi * bi;
        cr = (ar * br + ai * bi) / d;
        ci = (ai * br - ar * bi) / d;
    endtask

    task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    function automatic real interpolate(input real x, input int which);
        int  i;
        real fraction, low, high;
        i = 0;
        while (i < grid_points - 2 && x > grid_hz[i + 1]) i++;
        fraction = (x - grid_hz[i]) / (grid_hz[i + 1] - grid_hz[i]);
        case (which)
            0: begin low = av_re[i]; high = av_re[i + 1]; end
            1: begin low = av_im[i]; high = av_im[i + 1]; end
            2: begin low = zo_re[i]; high = zo_re[i + 1]; end
            default: begin low = zo_im[i]; high = zo_im[i + 1]; end
        endcase
        return low + fraction * (high - low);
    endfunction

    // Oscillator: f = gm / (2 pi (Cfixed + k Cunit)), with the integrators' effective gm at each code

    function automatic real code_freq(input int k);
        return gm_s[k] / (2.0 * Pi * (c_fixed_f + k * c_unit_f));
    endfunction

    // Bridge: |VOUT - vmid| = VDRV |Z| / Rref / |1 + (1 + Z / Zin) / A|, A loaded by the feedback network

    task automatic bridge_gain(input real f, output real gain);
        real w, zr, zi, yr, yi, zinr, zini, zlr, zli, ar, ai, tr, ti, hr, hi, nr, ni;
        w = 2.0 * Pi * f;

        // load between DUT_IN and DUT_OUT
        if (test) begin
            zr = tsel ? test_hi_ohm : test_lo_ohm;
            zi = 0.0;
        end else begin
            cdiv(1.0, 0.0, 1.0 / RP_OHM, w * C_F - 1.0 / (w * L_H), zr, zi);
            zi = zi + 2.0 * w * BondH;
        end

        // DUT_IN to ground: Rref, Rd and the input pad
        cdiv(1.0, 0.0, 1.0 / rref_ohm + 1.0 / rd_ohm, w * (cin_f + (test ? 0.0 : PadF)), zinr, zini);

        // amplifier output load: feedback network, output pad and holder
        cdiv(1.0, 0.0, zr + zinr, zi + zini, yr, yi);
        cdiv(1.0, 0.0, yr + gpeak_s, yi + w * (cout_f + (test ? 0.0 : PadF)), zlr, zli);

        // loaded open-loop gain A = Av Zl / (Zl + Zo)
        cmul(interpolate(f, 0), interpolate(f, 1), zlr, zli, tr, ti);
        cdiv(tr, ti, zlr + interpolate(f, 2), zli + interpolate(f, 3), ar, ai);

        // closed loop
        cdiv(zr, zi, zinr, zini, tr, ti);
        cdiv(1.0 + tr, ti, ar, ai, nr, ni);
        cdiv(zr / rref_ohm, zi / rref_ohm, 1.0 + nr, ni, hr, hi);
        gain = $sqrt(hr * hr + hi * hi);
    endtask

    // Holder target: the level that the attack law approaches for a bridge amplitude

    function automatic real holder_target(input real amp);
        int  i;
        real fraction;
        i = 0;
        while (i < levels - 2 && amp > level_amp_v[i + 1]) i++;
        fraction = (amp - level_amp_v[i]) / (level_amp_v[i + 1] - level_amp_v[i]);
        return level_target_v[i] + fraction * (level_target_v[i + 1] - level_target_v[i]);
    endfunction

    // Code and drive

    always @(sw, en, osc_en, test, tsel, loaded) begin : code_and_drive
        real gain;
        if (!loaded) disable code_and_drive;
        code = $countones(sw);
        freq_hz = code_freq(code);
        drive_v = (en && osc_en) ? drive_amp_v[code] : 0.0;
        bridge_gain(freq_hz, gain);
        bridge_target_v = drive_v * gain;
        bridge_tau_s = test ? StepS : 2.0 * RP_OHM * C_F;
    end

    // Time step

    always #(StepS * 1e9) if (loaded) begin
        real target, rate, overdrive;

        // bridge envelope settles with the coil's own time constant
        bridge_amp_v = bridge_amp_v + (bridge_target_v - bridge_amp_v) * (1.0 - $exp(-StepS / bridge_tau_s));

        if (hold_rst) begin
            vpeak = preset_v;
        end else if (freeze) begin
            vpeak = vpeak - bleed_v_per_s * StepS;
        end else begin
            // Attack law dV/dt = r exp((T - V) / s), stepped exactly; r scales with the crest rate
            target = holder_target(bridge_amp_v);
            rate = attack_rate_v_per_s * ((drive_v > 0.0) ? freq_hz / attack_ref_hz : 1.0);
            overdrive = target - vpeak;
            overdrive = -attack_slope_v * $ln($exp(-overdrive / attack_slope_v) + rate * StepS / attack_slope_v);
            vpeak = target - overdrive;
        end
    end

    // Array and comparator
    // The files that model/characterise.py writes hold no array parameters and its benches never
    // convert, so the array's parameters are demanded at the first conversion, not when the file is read.

    function automatic real dac_voltage();
        return dac_floor_v + (dac_rst ? 512.0 : real'(dac)) * dac_lsb_v;
    endfunction

    initial comp = 1'b0;

    always @(negedge clk or negedge adc_en) begin
        if (adc_en !== 1'b1) begin
            comp <= 1'b0;
        end else begin
            if (!(dac_floor_read && dac_lsb_read && comp_offset_read)) begin
                $display("romvik_model: the parameter file lacks dac_floor_v, dac_lsb_v or comp_offset_v");
                $fatal(1);
            end
            comp <= vpeak > dac_voltage() + comp_offset_v;
        end
    end

endmodule
