// MALVA real-number model

`timescale 1ps / 1fs

module malva_model (
    input  logic       clk,
    input  real        emf,
    output logic [3:0] gray
);

    localparam int COMPARATORS = 15;
    localparam int NAMES = 15;
    localparam real SOURCE_OHM = 50.0;
    localparam int HISTORY = 16384;
    localparam int PIPELINE = 64;

    // parameters
    real termination_ohm;
    real buffer_gain;
    real buffer_offset_v;
    real pole_s;
    real tap_difference_v [1:COMPARATORS];
    real preamp_offset_v [1:COMPARATORS];
    real preamp_gain [1:COMPARATORS];
    real sampler_offset_v [1:COMPARATORS];
    real aperture_s [1:COMPARATORS];
    real tau_s;
    real tau_latch_s;
    real swing_v;
    int latency_cycles;
    int seed;
    real memory_v [1:COMPARATORS];

    bit ready = 0;
    bit keep_history = 0;
    real earliest_aperture_s = 1e300;
    int draws;

    // Every change of emf touches this state, and Icarus loads a word of a real array several
    // times faster than a real variable, so the state is kept as one array with named words.
    localparam int PIN_RATIO = 0, START_TIME = 1, LAST_TIME = 2, LAST_PIN = 3, FILTERED = 4, STEP = 5,
                   DECAY = 6, LAG = 7, PENDING = 8, NOW = 9, PIN = 10, RECORD_FROM = 11, STATE_WORDS = 12;
    real input_state [STATE_WORDS];
    int changes = 0;

    // Input history for negative apertures. After the first two clock edges it is kept only from
    // a tenth of a period before the next edge is due, less the earliest aperture, which saves most of its cost.
    real history_time [HISTORY];
    real history_pin [HISTORY];
    real history_filtered [HISTORY];
    int window_first = 0;

    // samples in flight
    real edge_time [PIPELINE];
    real regeneration_s [PIPELINE];
    real sampled [PIPELINE][1:COMPARATORS];
    logic [1:COMPARATORS] resolved [PIPELINE];
    logic [1:COMPARATORS] last_decision = '0;
    int taken = 0;
    int decided = 0;

    // parameter file

    function automatic string parameter_name(int index);
        case (index)
            0: return "termination_ohm";
            1: return "buffer_gain";
            2: return "buffer_offset_v";
            3: return "pole_s";
            4: return "tap_difference_v";
            5: return "preamp_offset_v";
            6: return "preamp_gain";
            7: return "sampler_offset_v";
            8: return "aperture_s";
            9: return "tau_s";
            10: return "swing_v";
            11: return "latency_cycles";
            12: return "seed";
            13: return "memory_v";
            default: return "tau_latch_s";
        endcase
    endfunction

    function automatic int parameter_index(string name);
        for (int index = 0; index < NAMES; index++)
            if (name == parameter_name(index))
                return index;
        return -1;
    endfunction

    function automatic int parameter_count(int index);
        return index >= 4 && index <= 8 || index == 13 ? COMPARATORS : 1;
    endfunction

    // Icarus reads "\r" in a literal as r, so the white space is given by code
    function automatic bit is_space(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    task automatic read_parameters();
        string path, line, name, token, rest;
        bit present [NAMES];
        int file, number, count, start, position, index;
        real values [COMPARATORS];
        real value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "malva_model: no parameter file given (+model_params=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "malva_model: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;

            // split into name and values
            name = "";
            count = 0;
            position = 0;
            while (position < line.len()) begin
                while (position < line.len() && is_space(line[position]))
                    position++;
                if (position >= line.len())
                    break;
                start = position;
                while (position < line.len() && !is_space(line[position]))
                    position++;
                token = line.substr(start, position - 1);
                if (name == "") begin
                    name = token;
                    if (name[0] == "#")
                        break;
                    continue;
                end
                if (count == COMPARATORS)
                    $fatal(1, "malva_model: %s line %0d: more than %0d values", path, number, COMPARATORS);
                if ($sscanf(token, "%f%s", value, rest) != 1 || value != value || value > 1e300 || value < -1e300)
                    $fatal(1, "malva_model: %s line %0d: '%s' is not a number", path, number, token);
                values[count] = value;
                count++;
            end
            if (name == "" || name[0] == "#")
                continue;

            // check the name and the count
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "malva_model: %s line %0d: unknown parameter '%s'", path, number, name);
            if (count != parameter_count(index))
                $fatal(1, "malva_model: %s line %0d: %s takes %0d values, %0d given",
                       path, number, name, parameter_count(index), count);
            if (present[index])
                $fatal(1, "malva_model: %s line %0d: %s given twice", path, number, name);
            present[index] = 1;
            if ((index == 11 || index == 12) && values[0] != real'(int'(values[0])))
                $fatal(1, "malva_model: %s line %0d: %s must be an integer", path, number, name);

            case (index)
                0: termination_ohm = values[0];
                1: buffer_gain = values[0];
                2: buffer_offset_v = values[0];
                3: pole_s = values[0];
                4: for (int k = 1; k <= COMPARATORS; k++) tap_difference_v[k] = values[k - 1];
                5: for (int k = 1; k <= COMPARATORS; k++) preamp_offset_v[k] = values[k - 1];
                6: for (int k = 1; k <= COMPARATORS; k++) preamp_gain[k] = values[k - 1];
                7: for (int k = 1; k <= COMPARATORS; k++) sampler_offset_v[k] = values[k - 1];
                8: for (int k = 1; k <= COMPARATORS; k++) aperture_s[k] = values[k - 1];
                9: tau_s = values[0];
                10: swing_v = values[0];
                11: latency_cycles = int'(values[0]);
                12: seed = int'(values[0]);
                13: for (int k = 1; k <= COMPARATORS; k++) memory_v[k] = values[k - 1];
                14: tau_latch_s = values[0];
            endcase
        end
        $fclose(file);

        for (int index = 0; index < NAMES; index++)
            if (!present[index])
                $fatal(1, "malva_model: %s does not give %s", path, parameter_name(index));

        // check the ranges the equations need
        if (!(termination_ohm > 0.0))
            $fatal(1, "malva_model: termination_ohm must be positive");
        if (buffer_gain == 0.0)
            $fatal(1, "malva_model: buffer_gain must not be zero");
        if (!(pole_s > 0.0))
            $fatal(1, "malva_model: pole_s must be positive");
        if (!(tau_s > 0.0))
            $fatal(1, "malva_model: tau_s must be positive");
        if (!(tau_latch_s > 0.0))
            $fatal(1, "malva_model: tau_latch_s must be positive");
        if (!(swing_v > 0.0))
            $fatal(1, "malva_model: swing_v must be positive");
        if (latency_cycles < 1 || latency_cycles >= PIPELINE)
            $fatal(1, "malva_model: latency_cycles must lie from 1 to %0d", PIPELINE - 1);
        for (int k = 1; k <= COMPARATORS; k++) begin
            if (!(preamp_gain[k] > 0.0))
                $fatal(1, "malva_model: preamp_gain of comparator %0d must be positive", k);
            if (aperture_s[k] < earliest_aperture_s)
                earliest_aperture_s = aperture_s[k];
        end
        keep_history = earliest_aperture_s < 0.0;
    endtask

    // input pole

    // v_f after elapsed seconds of a pin voltage start + slope * t, starting from filtered
    function automatic real pole_response(real filtered, real start, real slope, real elapsed);
        return start + slope * (elapsed - pole_s) + (filtered - start + slope * pole_s) * $exp(-elapsed / pole_s);
    endfunction

    // v_f at an instant from the stored history
    function automatic real history_at(real instant);
        int low, high, middle, here, next;
        low = changes > HISTORY ? changes - HISTORY : 0;
        if (window_first > low)
            low = window_first;
        high = changes - 1;
        if (instant < history_time[low % HISTORY]) begin
            if (low != 0)
                $fatal(1, "malva_model: no input stored at %g s for a negative aperture (clk edge early)", instant);
            return history_pin[0];
        end

        // find the latest change at or before the instant
        while (low < high) begin
            middle = (low + high + 1) / 2;
            if (history_time[middle % HISTORY] <= instant)
                low = middle;
            else
                high = middle - 1;
        end
        here = low % HISTORY;
        if (low == changes - 1)
            return pole_response(history_filtered[here], history_pin[here], 0.0, instant - history_time[here]);
        next = (low + 1) % HISTORY;
        return pole_response(history_filtered[here], history_pin[here],
                             (history_pin[next] - history_pin[here]) / (history_time[next] - history_time[here]),
                             instant - history_time[here]);
    endfunction

    task automatic start_at_rest(real now, real pin);
        input_state[START_TIME] = now;
        input_state[LAST_TIME] = now;
        input_state[LAST_PIN] = pin;
        input_state[FILTERED] = pin;
        input_state[STEP] = -1.0;
        changes = 0;
        record_history();
    endtask

    task automatic record_history();
        int here;
        here = changes % HISTORY;
        history_time[here] = input_state[LAST_TIME];
        history_pin[here] = input_state[LAST_PIN];
        history_filtered[here] = input_state[FILTERED];
        changes++;
    endtask

    // v_pin = emf R / (R + 50), and v_f integrated exactly over the straight segment since the last change
    task automatic follow_input();
        forever @(emf) begin
            input_state[NOW] = $realtime * 1e-12;
            input_state[PIN] = emf * input_state[PIN_RATIO];
            if (input_state[NOW] == input_state[LAST_TIME]) begin
                // a change at the start moves the rest point, a later one is a step
                if (input_state[NOW] == input_state[START_TIME])
                    start_at_rest(input_state[NOW], input_state[PIN]);
                else
                    input_state[LAST_PIN] = input_state[PIN];
            end else begin
                if (input_state[NOW] >= input_state[PENDING])
                    resolve_pending();
                if (input_state[NOW] >= input_state[RECORD_FROM]
                    && input_state[LAST_TIME] < input_state[RECORD_FROM]) begin
                    window_first = changes;
                    record_history();
                end
                if (input_state[NOW] - input_state[LAST_TIME] != input_state[STEP]) begin
                    input_state[STEP] = input_state[NOW] - input_state[LAST_TIME];
                    input_state[DECAY] = $exp(-input_state[STEP] / pole_s);
                    input_state[LAG] = pole_s * (1.0 - input_state[DECAY]) / input_state[STEP];
                end
                input_state[FILTERED] = input_state[PIN]
                                        - (input_state[PIN] - input_state[LAST_PIN]) * input_state[LAG]
                                        - (input_state[LAST_PIN] - input_state[FILTERED]) * input_state[DECAY];
                input_state[LAST_TIME] = input_state[NOW];
                input_state[LAST_PIN] = input_state[PIN];
            end
            if (input_state[NOW] >= input_state[RECORD_FROM])
                record_history();
        end
    endtask

    // comparator sampling instants

    // instants passed by the segment from the last change to this one
    task automatic resolve_pending();
        int here;
        real instant, slope, last_instant, last_value;
        slope = (input_state[PIN] - input_state[LAST_PIN]) / (input_state[NOW] - input_state[LAST_TIME]);
        last_instant = -1e300;
        input_state[PENDING] = 1e300;
        for (int sample = decided; sample < taken; sample++) begin
            here = sample % PIPELINE;
            if (resolved[here] != '1)
                for (int k = 1; k <= COMPARATORS; k++)
                    if (!resolved[here][k]) begin
                        instant = edge_time[here] + aperture_s[k];
                        if (instant <= input_state[NOW]) begin
                            if (instant != last_instant) begin
                                last_instant = instant;
                                last_value = pole_response(input_state[FILTERED], input_state[LAST_PIN], slope,
                                                           instant - input_state[LAST_TIME]);
                            end
                            sampled[here][k] = last_value;
                            resolved[here][k] = 1;
                        end else if (instant < input_state[PENDING])
                            input_state[PENDING] = instant;
                    end
        end
    endtask

    // x_k = v_f(t_n + a_k), now from the history or later when emf has passed the instant
    task automatic take_sample(real sampling_edge);
        int here;
        real instant;
        here = taken % PIPELINE;
        edge_time[here] = sampling_edge;
        regeneration_s[here] = -1.0;
        resolved[here] = '0;
        taken++;
        if (sampling_edge + earliest_aperture_s > input_state[LAST_TIME]) begin
            if (sampling_edge + earliest_aperture_s < input_state[PENDING])
                input_state[PENDING] = sampling_edge + earliest_aperture_s;
            return;
        end

        for (int k = 1; k <= COMPARATORS; k++) begin
            instant = sampling_edge + aperture_s[k];
            if (instant < input_state[LAST_TIME])
                sampled[here][k] = history_at(instant);
            else if (instant == input_state[LAST_TIME])
                sampled[here][k] = input_state[FILTERED];
            else if (instant < input_state[PENDING])
                input_state[PENDING] = instant;
            resolved[here][k] = instant <= input_state[LAST_TIME];
        end
    endtask

    // preamplifier, sampler and latch

    function automatic logic [3:0] gray_word(logic [1:COMPARATORS] t);
        logic g3, g2, g1, g0;
        g3 = t[8];
        g2 = t[4] ^ t[12];
        g1 = t[2] ^ t[6] ^ t[10] ^ t[14];
        g0 = t[1] ^ t[3] ^ t[5] ^ t[7] ^ t[9] ^ t[11] ^ t[13] ^ t[15];
        return {g3, g2, g1, g0};
    endfunction

    task automatic decide(int sample, output logic [3:0] word);
        int here;
        logic [1:COMPARATORS] t;
        int next;
        real y, band, slave_s, tree_s;
        here = sample % PIPELINE;
        next = (sample + 1) % PIPELINE;
        if (regeneration_s[here] < 0.0)
            $fatal(1, "malva_model: no falling clk edge after the sampling edge at %g s", edge_time[here]);

        // hold times of the slave and of the first tree latch
        // The tree latch holds from the next sampling edge to the falling edge after it, which is
        // known only once that edge has passed, so this sample's own high time stands in until then.
        slave_s = (sample + 1 < taken ? edge_time[next] : $realtime * 1e-12) - edge_time[here] - regeneration_s[here];
        tree_s = sample + 1 < taken && regeneration_s[next] >= 0.0 ? regeneration_s[next] : regeneration_s[here];

        // |y| exp(t_r / tau_s + (t_slave + t_tree) / tau_latch) < swing is metastable, written so
        // that exp cannot overflow
        band = swing_v * $exp(-regeneration_s[here] / tau_s - (slave_s + tree_s) / tau_latch_s);

        for (int k = 1; k <= COMPARATORS; k++) begin
            // an instant after the last change of emf sees emf held
            if (!resolved[here][k])
                sampled[here][k] = pole_response(input_state[FILTERED], input_state[LAST_PIN], 0.0,
                                                 edge_time[here] + aperture_s[k] - input_state[LAST_TIME]);
            y = preamp_gain[k] * (buffer_gain * sampled[here][k] + buffer_offset_v - tap_difference_v[k]
                                  - preamp_offset_v[k]) - sampler_offset_v[k]
                + (last_decision[k] ? memory_v[k] : -memory_v[k]);
            if (y < band && y > -band)
                t[k] = $random(draws) & 1;
            else
                t[k] = y > 0.0;
        end
        last_decision = t;
        word = gray_word(t);
    endtask

    // clock

    always @(posedge clk)
        if (ready) begin
            logic [3:0] word;
            real period;
            if (taken >= latency_cycles) begin
                decide(taken - latency_cycles, word);
                decided = taken - latency_cycles + 1;
                gray <= word;
            end
            take_sample($realtime * 1e-12);

            // record the input again from a tenth of a period before the next edge is due
            if (keep_history && taken >= 2) begin
                period = edge_time[(taken - 1) % PIPELINE] - edge_time[(taken - 2) % PIPELINE];
                input_state[RECORD_FROM] = edge_time[(taken - 1) % PIPELINE] + 0.9 * period + earliest_aperture_s;
            end
        end

    // the slave latch takes the decision on the falling edge
    always @(negedge clk)
        if (ready && taken > 0 && regeneration_s[(taken - 1) % PIPELINE] < 0.0)
            regeneration_s[(taken - 1) % PIPELINE] = $realtime * 1e-12 - edge_time[(taken - 1) % PIPELINE];

    initial begin
        gray = 4'bxxxx;
        read_parameters();
        draws = seed;
        input_state[PIN_RATIO] = termination_ohm / (termination_ohm + SOURCE_OHM);
        input_state[PENDING] = 1e300;
        input_state[RECORD_FROM] = keep_history ? -1e300 : 1e300;
        start_at_rest($realtime * 1e-12, emf * input_state[PIN_RATIO]);
        ready = 1;
        follow_input();
    end

endmodule
