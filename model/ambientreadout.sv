// Real-number model of the four-channel readout, driven by the sequencer's
// phases. The charge of each channel is formed over the CDS window (CDS falling
// to SH falling) and turned into an ADC sample at the end of that channel's ADC
// strobe. Every figure comes from a parameter file named by +params=PATH, which
// the project writes from block runs at one corner.

`timescale 1ns/1ps

module ambientreadout_model (
    input  real        iph1,
    input  real        iph2,
    input  real        iph3,
    input  real        iph4,
    input  logic       en,
    input  logic       clamp,
    input  logic       rst,
    input  logic       cds,
    input  logic       sh,
    input  logic [3:0] sel,
    input  logic       dyrst,
    input  logic [3:0] adc,
    output real        out1,
    output real        out2,
    output real        out3,
    output real        out4
);

    // parameters, in the units of their names
    string corner;
    real   gain;
    real   pedestal_v;
    real   cint_pf;
    real   eta_int;
    real   ioffset_pa;
    real   leak_pa;
    real   creep_fc;
    real   creep_limit_na;
    real   xtalk;
    real   fs_v;
    real   lin_na[$];
    real   lin_res_pct[$];

    // parameter file lines
    string setting_names[$];
    string setting_values[$];

    // window state
    bit      integrating = 1'b0;
    realtime window_start;
    realtime last_update;
    real     current[4];
    real     charge_sum[4];
    real     iph[4];
    real     q[4];
    real     tint = 0.0;

    // Icarus reads the string "\r" as a plain r, so the characters are codes.
    function automatic bit is_space(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    function automatic string trim(input string text);
        int first;
        int last;

        first = 0;
        last = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic string setting(input string name);
        foreach (setting_names[i])
            if (setting_names[i] == name) return setting_values[i];
        $fatal(1, "ambientreadout_model: %s missing from the parameter file", name);
        return "";
    endfunction

    function automatic real to_real(input string name, input string text);
        real value;

        if ($sscanf(text, "%f", value) != 1)
            $fatal(1, "ambientreadout_model: %s is not a number: '%s'", name, text);
        return value;
    endfunction

    function automatic real number(input string name);
        return to_real(name, setting(name));
    endfunction

    // space separated list of numbers, into list_values
    real list_values[$];

    task automatic read_list(input string name);
        string text;
        int    first;

        text = setting(name);
        list_values.delete();
        first = -1;
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || is_space(text[i])) begin
                if (first >= 0) list_values.push_back(to_real(name, text.substr(first, i - 1)));
                first = -1;
            end else if (first < 0) begin
                first = i;
            end
        end
    endtask

    task automatic read_parameters;
        string path;
        string line;
        int    file;
        int    equals;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "ambientreadout_model: no +params=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ambientreadout_model: cannot open %s", path);

        // name = value lines; # starts a comment
        while ($fgets(line, file) > 0) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            line = trim(line);
            if (line.len() == 0) continue;
            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=") begin
                    equals = i;
                    break;
                end
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "ambientreadout_model: %s: not a name = value line: '%s'", path, line);
            setting_names.push_back(trim(line.substr(0, equals - 1)));
            setting_values.push_back(trim(line.substr(equals + 1, line.len() - 1)));
        end
        $fclose(file);

        corner         = setting("corner");
        gain           = number("gain");
        pedestal_v     = number("pedestal_v");
        cint_pf        = number("cint_pf");
        eta_int        = number("eta_int");
        ioffset_pa     = number("ioffset_pa");
        leak_pa        = number("leak_pa");
        creep_fc       = number("creep_fc");
        creep_limit_na = number("creep_limit_na");
        xtalk          = number("xtalk");
        fs_v           = number("fs_v");
        read_list("lin_na");
        foreach (list_values[i]) lin_na.push_back(list_values[i]);
        read_list("lin_res_pct");
        foreach (list_values[i]) lin_res_pct.push_back(list_values[i]);

        if (lin_na.size() != lin_res_pct.size() || lin_na.size() < 2)
            $fatal(1, "ambientreadout_model: lin_na has %0d values and lin_res_pct %0d",
                   lin_na.size(), lin_res_pct.size());
        for (int i = 1; i < lin_na.size(); i++)
            if (lin_na[i] <= lin_na[i - 1])
                $fatal(1, "ambientreadout_model: lin_na must rise");
        if (!(cint_pf > 0.0))
            $fatal(1, "ambientreadout_model: cint_pf must be positive");
        $display("ambientreadout_model: corner %s", corner);
    endtask

    // linearity residual at a photocurrent, % FS; zero outside the record
    function automatic real residual_pct(input real current_na);
        if (current_na < lin_na[0] || current_na > lin_na[lin_na.size() - 1]) return 0.0;
        for (int i = 1; i < lin_na.size(); i++)
            if (current_na <= lin_na[i])
                return lin_res_pct[i - 1] + (lin_res_pct[i] - lin_res_pct[i - 1])
                       * (current_na - lin_na[i - 1]) / (lin_na[i] - lin_na[i - 1]);
        return 0.0;
    endfunction

    // Photocurrent charge gathered since the last call. A bench may change the
    // photocurrents at any time, so Iph below is the mean over the window.
    task automatic gather;
        real step_s;

        step_s = ($realtime - last_update) * 1e-9;
        if (integrating)
            foreach (charge_sum[k]) charge_sum[k] += current[k] * step_s;
        current = '{iph1, iph2, iph3, iph4};
        last_update = $realtime;
    endtask

    initial begin
        read_parameters();
        current = '{iph1, iph2, iph3, iph4};
        last_update = $realtime;
        q = '{0.0, 0.0, 0.0, 0.0};
        iph = '{0.0, 0.0, 0.0, 0.0};
        out1 = pedestal_v;
        out2 = pedestal_v;
        out3 = pedestal_v;
        out4 = pedestal_v;
    end

    always @(iph1, iph2, iph3, iph4) gather();

    // CDS falling holds the reset level and opens the window
    always @(negedge cds) begin
        gather();
        integrating = 1'b1;
        window_start = $realtime;
        charge_sum = '{0.0, 0.0, 0.0, 0.0};
    end

    // charges at SH falling
    always @(negedge sh) if (integrating) begin
        real q0[4];
        real q0_sum;

        gather();
        integrating = 1'b0;
        tint = ($realtime - window_start) * 1e-9;
        foreach (iph[k]) iph[k] = tint > 0.0 ? charge_sum[k] / tint : 0.0;

        // photocurrent charge of each channel
        foreach (q0[k]) q0[k] = eta_int * iph[k] * tint;
        q0_sum = q0[0] + q0[1] + q0[2] + q0[3];

        foreach (q[k])
            q[k] = q0[k]
                   - ioffset_pa * 1e-12 * tint                               // detector offset through the shunt
                   + leak_pa * 1e-12 * tint                                  // INT drift with injection off
                   + (iph[k] * 1e9 < creep_limit_na ? creep_fc * 1e-15 : 0.0) // loop creep after wake
                   + xtalk * (q0_sum - q0[k]);                               // the three neighbours
    end

    // ADC sample of channel k + 1, at the end of its strobe
    function automatic real sample(input int k);
        return pedestal_v
               + gain * q[k] / (cint_pf * 1e-12)
               + residual_pct(iph[k] * 1e9) * fs_v / 100.0;
    endfunction

    always @(negedge adc[0]) out1 = sample(0);
    always @(negedge adc[1]) out2 = sample(1);
    always @(negedge adc[2]) out3 = sample(2);
    always @(negedge adc[3]) out4 = sample(3);

endmodule
