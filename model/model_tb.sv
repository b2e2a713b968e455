// MALVA model testbench

`timescale 1ps / 1fs

module model_tb;

    localparam real INPUT_ERROR_V = 10e-6;
    localparam int BREAKPOINTS = 256;
    localparam real PI = 3.14159265358979323846;

    logic clk = 0;
    real emf = 0.0;
    logic [3:0] gray;

    malva_model dut (.clk(clk), .emf(emf), .gray(gray));

    // clock and run length
    real period_s;
    real first_edge_s;
    int cycles;

    // stimulus
    typedef enum {SINE, RAMP, PWL} stimulus_type;
    stimulus_type stimulus;
    real amplitude_v, frequency_hz, phase_rad, start_s;
    real from_v, to_v, duration_s;
    real pwl_time [BREAKPOINTS];
    real pwl_value [BREAKPOINTS];
    int pwl_points = 0;
    real step_s;
    real node_gain = 1.0;
    bit configured = 0;

    // The sine loop runs once an update, and Icarus loads array words faster than real variables.
    localparam int STEP_PS = 0, PEAK = 1, ANGLE = 2, ANGLE_STEP = 3, SINE_WORDS = 4;
    real sine [SINE_WORDS];

    function automatic real real_plusarg(string name, real default_value, bit required);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text)) begin
            if (required)
                $fatal(1, "model_tb: +%s=VALUE is needed", name);
            return default_value;
        end
        if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
            $fatal(1, "model_tb: +%s=%s is not a number", name, text);
        return value;
    endfunction

    task automatic read_pwl(string path);
        int file, number, count;
        string line, rest;
        real time_s, value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            if ($sscanf(line, "%s", rest) <= 0 || rest[0] == "#")
                continue;
            if ($sscanf(line, "%f %f%s", time_s, value, rest) != 2)
                $fatal(1, "model_tb: %s line %0d: expected 'time value'", path, number);
            if (pwl_points == BREAKPOINTS)
                $fatal(1, "model_tb: %s holds more than %0d points", path, BREAKPOINTS);
            if (pwl_points > 0 && time_s <= pwl_time[pwl_points - 1])
                $fatal(1, "model_tb: %s line %0d: time does not increase", path, number);
            pwl_time[pwl_points] = time_s;
            pwl_value[pwl_points] = value;
            pwl_points++;
        end
        $fclose(file);
        if (pwl_points == 0)
            $fatal(1, "model_tb: %s holds no point", path);
    endtask

    // value of the table at a time no earlier than at the last call
    int segment = 1;
    function automatic real pwl_at(real time_s);
        if (pwl_points == 0)
            return 0.0;
        if (time_s <= pwl_time[0])
            return pwl_value[0];
        while (segment < pwl_points && time_s > pwl_time[segment])
            segment++;
        if (segment == pwl_points)
            return pwl_value[pwl_points - 1];
        return pwl_value[segment - 1] + (pwl_value[segment] - pwl_value[segment - 1])
               * (time_s - pwl_time[segment - 1]) / (pwl_time[segment] - pwl_time[segment - 1]);
    endfunction

    function automatic real emf_at(real time_s);
        if (stimulus == RAMP)
            return from_v + (to_v - from_v) * (time_s < duration_s ? time_s / duration_s : 1.0);
        if (stimulus == SINE && time_s >= start_s)
            return node_gain * amplitude_v * $sin(2.0 * PI * frequency_hz * (time_s - first_edge_s) + phase_rad);
        return pwl_at(time_s);
    endfunction

    // instants at which the slope of emf changes, in order
    real breakpoints [BREAKPOINTS + 1];
    int breakpoint_count = 0;

    task automatic list_breakpoints();
        real last;
        last = stimulus == SINE ? start_s : stimulus == RAMP ? duration_s : 1e300;
        for (int point = 0; point < pwl_points && pwl_time[point] < last; point++)
            if (pwl_time[point] > 0.0)
                breakpoints[breakpoint_count++] = pwl_time[point];
        if (last < 1e300 && last > 0.0)
            breakpoints[breakpoint_count++] = last;
    endtask

    function automatic longint femtoseconds(real time_s);
        return longint'(time_s * 1e15);
    endfunction

    // The model wakes only on a change of emf and takes emf as straight between changes.
    // A repeated value is therefore written 1 fV off, so that a held level still counts as an update.
    task automatic drive(real value);
        emf = value == emf ? value + 1e-15 : value;
    endtask

    initial begin
        string path, name;
        real omega, peak;

        // read the run
        period_s = real_plusarg("period", 0.0, 1);
        first_edge_s = real_plusarg("first_edge", period_s, 0);
        cycles = int'(real_plusarg("cycles", 0.0, 1));
        if (!(period_s > 0.0) || cycles < 1 || first_edge_s < 0.0)
            $fatal(1, "model_tb: period, first_edge or cycles out of range");

        // read the stimulus
        if (!$value$plusargs("stimulus=%s", name))
            $fatal(1, "model_tb: +stimulus=sine, ramp or pwl is needed");
        if (name == "sine")
            stimulus = SINE;
        else if (name == "ramp")
            stimulus = RAMP;
        else if (name == "pwl")
            stimulus = PWL;
        else
            $fatal(1, "model_tb: unknown stimulus '%s'", name);
        if ($value$plusargs("pwl=%s", path))
            read_pwl(path);
        step_s = period_s;

        case (stimulus)
            SINE: begin
                amplitude_v = real_plusarg("amplitude", 0.0, 1);
                frequency_hz = real_plusarg("frequency", 0.0, 1);
                phase_rad = real_plusarg("phase", 0.0, 0);
                start_s = real_plusarg("start", 0.0, 0);
                if (!(frequency_hz > 0.0))
                    $fatal(1, "model_tb: frequency must be positive");

                // Update values lie outside the sine by a factor of 2 / (1 + cos(w h / 2)). The straight
                // segments between them then miss the sine by at most A tan^2(w h / 4) on either side,
                // which allows a step 1.41 times longer than that of chords through points on the sine.
                omega = 2.0 * PI * frequency_hz;
                peak = amplitude_v < 0.0 ? -amplitude_v : amplitude_v;
                if (peak > 0.0) begin
                    step_s = 4.0 / omega * $atan($sqrt(INPUT_ERROR_V / peak));
                    step_s = $floor(step_s * 1e15) * 1e-15;
                    node_gain = 2.0 / (1.0 + $cos(omega * step_s / 2.0));
                end
            end
            RAMP: begin
                from_v = real_plusarg("from", 0.0, 1);
                to_v = real_plusarg("to", 0.0, 1);
                duration_s = real_plusarg("duration", 0.0, 1);
                if (!(duration_s > 0.0))
                    $fatal(1, "model_tb: duration must be positive");
            end
            PWL:
                if (pwl_points == 0)
                    $fatal(1, "model_tb: +stimulus=pwl needs +pwl=FILE");
        endcase
        if (step_s > period_s)
            step_s = $floor(period_s * 1e15) * 1e-15;
        if (!(step_s >= 1e-15))
            $fatal(1, "model_tb: update step below the time precision");
        emf = emf_at(0.0);
        configured = 1;
    end

    // update emf on a grid of step_s and at every breakpoint
    initial begin
        longint now, step, next, breakpoint;

        // Waiting for the set-up keeps a $fatal at time zero from being followed by $finish,
        // which would clear its exit code.
        wait (configured);
        list_breakpoints();
        step = femtoseconds(step_s);
        now = 0;
        for (int point = 0; point < breakpoint_count; point++) begin
            breakpoint = femtoseconds(breakpoints[point]);
            while (now < breakpoint) begin
                next = (now / step + 1) * step;
                if (breakpoint < next)
                    next = breakpoint;
                #((next - now) * 1e-3);
                now = next;
                drive(emf_at(now * 1e-15));
            end
        end

        // run a plain loop after the last breakpoint, which carries most of a sine run
        sine[STEP_PS] = step * 1e-3;
        if (stimulus == SINE) begin
            sine[PEAK] = node_gain * amplitude_v;
            sine[ANGLE] = 2.0 * PI * frequency_hz * (now * 1e-15 - first_edge_s) + phase_rad;
            sine[ANGLE_STEP] = 2.0 * PI * frequency_hz * step * 1e-15;
            forever begin
                #(sine[STEP_PS]);
                sine[ANGLE] += sine[ANGLE_STEP];
                emf = sine[PEAK] * $sin(sine[ANGLE]);
            end
        end else
            forever begin
                #(sine[STEP_PS]);
                drive(emf_at($realtime * 1e-12));
            end
    end

    // drive the clock and print one word on each falling edge
    initial begin
        wait (configured);
        #(first_edge_s * 1e12);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            clk = 1;
            #((first_edge_s + (cycle + 0.5) * period_s) * 1e12 - $realtime);
            clk = 0;
            $display("%0d %b", cycle, gray);
            #((first_edge_s + (cycle + 1) * period_s) * 1e12 - $realtime);
        end
        $finish(0);
    end

endmodule
