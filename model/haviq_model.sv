`timescale 1ns / 1ps

module haviq_model (
    input  logic        clk,
    input  logic        rst_n,
    input  real         vin,
    output logic [13:0] toggle,
    output logic [3:0]  count,
    output logic [9:0]  dout,
    output logic        dvalid
);

    localparam int MAX_POINTS = 64;
    localparam int EDGES = 28;
    localparam int SUBSTEPS = 16;
    localparam int FLICKER_POLES = 11;
    localparam real PI = 3.14159265358979;

    // parameter file
    real fs;
    int  points;
    real curve_vin [MAX_POINTS];
    real curve_freq [MAX_POINTS];
    real edge_delay [EDGES];
    bit  edge_rising [EDGES];
    real capture_rise;
    real capture_fall;
    real late_lost [2];     // widths of late edges, captured side, [rising]
    real late_extra [2];    // and missed side
    real noise_white;
    real noise_flicker;
    real jitter_psd;

    string keyword_list [7] = '{"fs", "curve", "edges", "capture", "noise", "jitter", "late"};

    // options
    int seed = 1;
    int noise_on = 1;
    int nonlinear_on = 1;
    int edges_on = 1;
    int master_only = 0;
    int late_on = 1;

    // derived
    real ts;
    real line_offset;
    real line_slope;
    real white_sigma;
    real jitter_sigma;
    real substep_time;
    real fmax;
    real segment_lower [MAX_POINTS + 1];
    real segment_upper [MAX_POINTS + 1];
    real segment_base [MAX_POINTS + 1];
    real segment_slope [MAX_POINTS + 1];
    int  segment;
    real edge_phase [EDGES];
    real edge_time [EDGES];
    real flicker_decay [FLICKER_POLES];
    real flicker_drive [FLICKER_POLES];
    real flicker_state [FLICKER_POLES];

    // ring
    real phi;
    real vin_last;
    logic [13:0] level;

    // decimation
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [13:0] even_bits;
    logic [13:0] odd_bits;
    int         ones [3];
    int         history [32];
    int         newest;
    int         phase;

    task automatic read_params(input string path);
        int    fd;
        int    line_number;
        int    pending_points;
        int    pending_edges;
        int    expected_edges;
        int    cut;
        int    m;
        bit    seen [7];
        int    key;
        bit    edge_seen [EDGES];
        string line;
        string keyword;
        string extra;
        real   a;
        real   b;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "haviq_model: cannot open parameter file '%s'", path);
        line_number = 0;
        pending_points = 0;
        pending_edges = 0;
        points = 0;
        expected_edges = 0;

        while ($fgets(line, fd) != 0) begin
            line_number++;
            cut = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" && cut < 0)
                    cut = i;
            if (cut >= 0)
                line = line.substr(0, cut - 1);
            if ($sscanf(line, "%s", keyword) != 1)
                continue;

            if (pending_points > 0) begin
                if ($sscanf(line, "%f %f %s", a, b, extra) != 2)
                    $fatal(1, "haviq_model: %s:%0d: curve point expected", path, line_number);
                curve_vin[points] = a;
                curve_freq[points] = b;
                if (b < 0.0 || (points > 0 && a <= curve_vin[points - 1]))
                    $fatal(1, "haviq_model: %s:%0d: curve vin must ascend and freq be positive", path, line_number);
                points++;
                pending_points--;
            end else if (pending_edges > 0) begin
                if ($sscanf(line, "%d %f %s %s", m, a, keyword, extra) != 3 || m < 0 || m >= EDGES
                        || !(keyword == "r" || keyword == "f") || edge_seen[m])
                    $fatal(1, "haviq_model: %s:%0d: edge line 'm delay r|f' expected", path, line_number);
                edge_seen[m] = 1;
                edge_delay[m] = a;
                edge_rising[m] = (keyword == "r");
                pending_edges--;
            end else begin
                key = -1;
                foreach (keyword_list[i])
                    if (keyword == keyword_list[i])
                        key = i;
                if (key < 0)
                    $fatal(1, "haviq_model: %s:%0d: unknown keyword '%s'", path, line_number, keyword);
                if (seen[key])
                    $fatal(1, "haviq_model: %s:%0d: '%s' given twice", path, line_number, keyword);
                seen[key] = 1;
                case (key)
                    0: begin
                        if ($sscanf(line, "%s %f %s", extra, fs, extra) != 2 || fs <= 0.0)
                            $fatal(1, "haviq_model: %s:%0d: 'fs HZ' expected", path, line_number);
                    end
                    1: begin
                        if ($sscanf(line, "%s %d %s", extra, pending_points, extra) != 2
                                || pending_points < 2 || pending_points > MAX_POINTS)
                            $fatal(1, "haviq_model: %s:%0d: 'curve N' with 2 to %0d points expected", path, line_number, MAX_POINTS);
                    end
                    2: begin
                        if ($sscanf(line, "%s %d %s", extra, expected_edges, extra) != 2 || expected_edges != EDGES)
                            $fatal(1, "haviq_model: %s:%0d: 'edges 28' expected", path, line_number);
                        pending_edges = EDGES;
                    end
                    3: begin
                        if ($sscanf(line, "%s %f %f %s", extra, capture_rise, capture_fall, extra) != 3)
                            $fatal(1, "haviq_model: %s:%0d: 'capture RISE FALL' expected", path, line_number);
                    end
                    4: begin
                        if ($sscanf(line, "%s %f %f %s", extra, noise_white, noise_flicker, extra) != 3
                                || noise_white < 0.0 || noise_flicker < 0.0)
                            $fatal(1, "haviq_model: %s:%0d: 'noise WHITE FLICKER' expected", path, line_number);
                    end
                    5: begin
                        if ($sscanf(line, "%s %f %s", extra, jitter_psd, extra) != 2 || jitter_psd < 0.0)
                            $fatal(1, "haviq_model: %s:%0d: 'jitter PSD' expected", path, line_number);
                    end
                    6: begin
                        if ($sscanf(line, "%s %f %f %f %f %s", extra, late_lost[1], late_extra[1],
                                    late_lost[0], late_extra[0], extra) != 5
                                || late_lost[1] < 0.0 || late_extra[1] < 0.0
                                || late_lost[0] < 0.0 || late_extra[0] < 0.0)
                            $fatal(1, "haviq_model: %s:%0d: 'late RISE_CAPTURED RISE_MISSED FALL_CAPTURED FALL_MISSED' expected", path, line_number);
                    end
                endcase
            end
        end
        $fclose(fd);

        if (pending_points > 0 || pending_edges > 0)
            $fatal(1, "haviq_model: %s: curve or edge table cut short", path);
        foreach (keyword_list[i])
            if (!seen[i])
                $fatal(1, "haviq_model: %s: keyword '%s' missing", path, keyword_list[i]);
    endtask

    // least-squares line through the curve points
    task automatic fit_line();
        real mean_vin;
        real mean_freq;
        real sxx;
        real sxy;
        mean_vin = 0.0;
        mean_freq = 0.0;
        for (int i = 0; i < points; i++) begin
            mean_vin += curve_vin[i] / points;
            mean_freq += curve_freq[i] / points;
        end
        sxx = 0.0;
        sxy = 0.0;
        for (int i = 0; i < points; i++) begin
            sxx += (curve_vin[i] - mean_vin) ** 2;
            sxy += (curve_vin[i] - mean_vin) * (curve_freq[i] - mean_freq);
        end
        line_slope = sxy / sxx;
        line_offset = mean_freq - line_slope * mean_vin;
    endtask

    initial begin
        string path;
        real   corner;
        real   end_vin;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "haviq_model: +params=FILE is required");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise_on));
        void'($value$plusargs("nonlinear=%d", nonlinear_on));
        void'($value$plusargs("edges=%d", edges_on));
        void'($value$plusargs("master_only=%d", master_only));
        void'($value$plusargs("late=%d", late_on));
        read_params(path);
        fit_line();

        ts = 1.0 / fs;
        substep_time = ts / SUBSTEPS;

        // curve as segments 0..points, flat below the first point and above the last
        for (int k = 0; k <= points; k++) begin
            if (k == 0 || k == points) begin
                end_vin = curve_vin[k == 0 ? 0 : points - 1];
                segment_slope[k] = 0.0;
                segment_base[k] = nonlinear_on ? curve_freq[k == 0 ? 0 : points - 1] : line_offset + line_slope * end_vin;
            end else if (nonlinear_on) begin
                segment_slope[k] = (curve_freq[k] - curve_freq[k - 1]) / (curve_vin[k] - curve_vin[k - 1]);
                segment_base[k] = curve_freq[k - 1] - segment_slope[k] * curve_vin[k - 1];
            end else begin
                segment_slope[k] = line_slope;
                segment_base[k] = line_offset;
            end
            segment_lower[k] = k == 0 ? -1.0e30 : curve_vin[k - 1];
            segment_upper[k] = k == points ? 1.0e30 : curve_vin[k];
            if (segment_base[k] + segment_slope[k] * segment_lower[k == 0 ? 1 : k] > fmax)
                fmax = segment_base[k] + segment_slope[k] * segment_lower[k == 0 ? 1 : k];
            if (segment_base[k] + segment_slope[k] * segment_upper[k == points ? k - 1 : k] > fmax)
                fmax = segment_base[k] + segment_slope[k] * segment_upper[k == points ? k - 1 : k];
        end
        segment = 0;

        // edge m at phase m/28 plus f times its delay and capture offset
        for (int m = 0; m < EDGES; m++) begin
            edge_phase[m] = m / 28.0;
            edge_time[m] = edges_on ? edge_delay[m] + (edge_rising[m] ? capture_rise : capture_fall) : 0.0;
        end

        // the sampling below needs the edges in order within one cycle at every frequency
        for (int m = 0; m < EDGES; m++)
            if (1.0 / 28.0 + fmax * (edge_time[(m + 1) % EDGES] - edge_time[m]) <= 0.0)
                $fatal(1, "haviq_model: edge delays of edges %0d and %0d reorder them at %0g Hz", m, (m + 1) % EDGES, fmax);

        // white noise held for a clock has the same integrated phase as white noise up to fs/2
        white_sigma = $sqrt(noise_white * fs / 2.0);
        jitter_sigma = $sqrt(jitter_psd * ts / 2.0);

        // 1/f as a sum of first-order poles, two a decade from 1 kHz: a pole's
        // variance of flicker ln(r) gives flicker / f between the poles
        for (int k = 0; k < FLICKER_POLES; k++) begin
            corner = 1.0e3 * 10.0 ** (k / 2.0);
            flicker_decay[k] = $exp(-2.0 * PI * corner * ts);
            flicker_drive[k] = $sqrt(noise_flicker * $ln(10.0) / 2.0 * (1.0 - flicker_decay[k] ** 2));
            flicker_state[k] = noise_on ? $sqrt(noise_flicker * $ln(10.0) / 2.0) * $dist_normal(seed, 0, 1000000) * 1.0e-6 : 0.0;
        end

        if (noise_on)
            $display("haviq_model: ring jitter of %0g Hz^2/Hz white frequency noise is an estimate from the ring phase-noise formula, not simulated", jitter_psd);
        else
            $display("haviq_model: ring jitter (an estimate from the ring phase-noise formula, %0g Hz^2/Hz) and front-end noise are off", jitter_psd);

        // ring starts at a phase drawn from the seed
        phi = $dist_uniform(seed, 0, 999999) * 1.0e-6;
        vin_last = vin;
        level = sampled_levels(0.0);
        toggle = '0;
    end

    // levels of the 14 bits at phase phi: bit j is the parity of the crossings of
    // edges j and j + 14, so with phi moved by whole cycles into the cycle that
    // starts at edge 0, it is high where exactly one of the two lies below phi
    function automatic logic [13:0] sampled_levels(input real f);
        int   low;
        int   high;
        int   middle;
        logic [27:0] below;

        phi -= $floor(phi - edge_phase[0] - f * edge_time[0]);
        low = 1;
        high = EDGES;
        while (low < high) begin
            middle = (low + high + 1) / 2;
            if (edge_phase[middle - 1] + f * edge_time[middle - 1] <= phi)
                low = middle;
            else
                high = middle - 1;
        end
        below = (28'd1 << low) - 28'd1;
        if (low == EDGES)
            below = '1;
        return below[13:0] ^ below[27:14];
    endfunction

    // Bits that the logic reads wrong at this clock: an edge that crossed the capture
    // boundary less than late_lost[rising] before phi leaves its first flip-flop
    // resolving past the logic's deadline, so its toggle reads 0 and the count is lost;
    // one that crosses less than late_extra[rising] after phi can leave a glitch on the
    // toggle at the deadline, read as 1, and the edge is counted again at the next clock.
    task automatic late_bits(input real f, output logic [13:0] lost, output logic [13:0] extra);
        real since;
        lost = '0;
        extra = '0;
        if (f > 0.0)
            for (int m = 0; m < EDGES; m++) begin
                since = phi - edge_phase[m] - f * edge_time[m];
                since = (since - $floor(since)) / f;
                if (since < late_lost[edge_rising[m]])
                    lost[m % 14] = 1'b1;
                if (1.0 / f - since < late_extra[edge_rising[m]])
                    extra[m % 14] = 1'b1;
            end
    endtask

    // ring and samplers
    always @(posedge clk) begin : ring
        real noise;
        real v;
        real step;
        real first;
        real last;
        real f;
        int  last_segment;
        logic [13:0] sample;
        logic [13:0] read;
        logic [13:0] lost;
        logic [13:0] extra;

        noise = 0.0;
        if (noise_on) begin
            noise = white_sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;
            for (int k = 0; k < FLICKER_POLES; k++) begin
                flicker_state[k] = flicker_decay[k] * flicker_state[k]
                                 + flicker_drive[k] * $dist_normal(seed, 0, 1000000) * 1.0e-6;
                noise += flicker_state[k];
            end
        end

        // sixteen midpoint steps, with vin read at the clock edges and linear in between
        step = (vin - vin_last) / SUBSTEPS;
        first = vin_last + 0.5 * step + noise;
        last = first + (SUBSTEPS - 1) * step;
        while (last < segment_lower[segment])
            segment--;
        while (last >= segment_upper[segment])
            segment++;
        last_segment = segment;
        f = segment_base[segment] + segment_slope[segment] * last;
        if (first >= segment_lower[segment] && first < segment_upper[segment])
            // on one segment the steps sum to the step at the clock's midpoint
            phi += ts * (segment_base[segment] + segment_slope[segment] * 0.5 * (first + last));
        else begin
            v = first;
            for (int s = 0; s < SUBSTEPS; s++) begin
                while (v < segment_lower[segment])
                    segment--;
                while (v >= segment_upper[segment])
                    segment++;
                phi += substep_time * (segment_base[segment] + segment_slope[segment] * v);
                v += step;
            end
            segment = last_segment;
        end
        if (noise_on)
            phi += jitter_sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;
        vin_last = vin;

        // flip-flop pair and XOR of every bit, as the logic reads it
        sample = sampled_levels(f);
        read = sample ^ level;
        if (late_on) begin
            late_bits(f, lost, extra);
            read = (read & ~lost) | extra;
        end
        toggle <= master_only ? read & 14'b01010101010101 : read;
        level = sample;
    end

    // decimation, written as the sinc-squared impulse response over the last counts
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            foreach (ones[i])
                ones[i] = 0;
            phase = 0;
            newest = 0;
            foreach (history[i])
                history[i] = 0;
            count <= '0;
            dout <= '0;
            dvalid <= 1'b0;
        end else begin
            int sum;

            newest = (newest + 1) % 32;
            history[newest] = count;

            // weights 1 2 .. 8 .. 2 1 on the counts thirteen to twenty-seven clocks before this one
            if (phase == 4) begin
                sum = 0;
                for (int t = 1; t <= 15; t++)
                    sum += (t <= 8 ? t : 16 - t) * history[(newest - t - 12 + 32) % 32];
                dout <= sum[9:0];
            end
            dvalid <= (phase == 4);
            phase = (phase + 1) % 8;

            // four registers from toggle to count
            count <= ones[2];
            ones[2] = ones[1];
            ones[1] = ones[0];
            // Icarus counts the unmasked vector when $countones is given an expression
            even_bits = toggle & 14'b01010101010101;
            odd_bits = toggle & 14'b10101010101010;
            ones[0] = $countones(even_bits) + $countones(odd_bits);
        end

endmodule
