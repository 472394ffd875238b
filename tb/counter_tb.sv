`timescale 1ns / 1ps

module counter_tb;

    localparam real period = 25.0;
    localparam real limit_ns = 40000.0;

    logic       clk;
    logic       rst_n;
    logic       pulse;
    logic       channel_hit;
    logic       hit;
    logic [7:0] code;
    logic       overflow;
    logic       valid;

    channel_model channel (.hit(channel_hit), .out_mv());

    // the model's hit, or a pulse driven here
    assign hit = channel_hit | pulse;

    tot_counter counter (
        .clk      (clk),
        .rst_n    (rst_n),
        .hit      (hit),
        .code     (code),
        .overflow (overflow),
        .valid    (valid)
    );

    initial begin
        clk = 1'b0;
        forever #(period / 2.0) clk = ~clk;
    end

    // hit high times and words, in order
    real        rise_at = -1.0;
    real        fell_at = -1.0;
    integer     falls = 0;
    real        widths[$];
    logic [7:0] codes[$];
    logic       overflows[$];

    always @(posedge hit)
        rise_at = $realtime;

    always @(negedge hit)
        if (rise_at >= 0.0) begin
            fell_at = $realtime;
            widths.push_back(fell_at - rise_at);
            falls++;
            rise_at = -1.0;
        end

    always @(posedge clk)
        if (valid === 1'b1) begin
            codes.push_back(code);
            overflows.push_back(overflow);
        end

    integer failures = 0;
    integer cases = 0;

    task automatic fail(input string message);
        failures++;
        $display("counter_tb: %s", message);
    endtask

    // unknown outputs; Icarus 13 finds every concatenation of variables unknown, so name the vector
    logic [9:0] outputs;
    logic       watching = 1'b0;
    integer     unknown_samples = 0;

    assign outputs = {code, overflow, valid};

    always @(negedge clk)
        if (watching && $isunknown(outputs)) begin
            if (unknown_samples == 0)
                $display("counter_tb: unknown output at %.3f ns: code %b, overflow %b, valid %b",
                         $realtime, code, overflow, valid);
            unknown_samples++;
        end

    // seeded draws; the first draw is a multiple of the seed, so it is thrown away
    integer seed = 7;

    function automatic real uniform();
        uniform = $urandom(seed) / 4294967296.0;
    endfunction

    // a word fits its hit when its code is within one count of the high time over the period,
    // or is 255 with overflow past 255 periods. A hit shorter than a period must still give a
    // word, so its code is 1.
    function automatic bit fits(input real width, input logic [7:0] word, input logic saturated);
        real periods;
        periods = width / period;
        if (saturated)
            fits = word == 8'd255 && periods >= 255.0;
        else if (periods < 1.0)
            fits = word == 8'd1;
        else
            fits = word >= periods - 1.0 && word <= periods + 1.0;
    endfunction

    task automatic forget();
        widths.delete();
        codes.delete();
        overflows.delete();
        falls = 0;
    endtask

    // wait for the hits to end and their words to pass the synchroniser
    task automatic settle(input integer hits);
        fork : waiting
            wait (falls >= hits);
            #(limit_ns);
        join_any
        disable waiting;
        repeat (6) @(posedge clk);
    endtask

    task automatic judge(input string name);
        integer index;
        if (codes.size() != widths.size()) begin
            cases++;
            fail($sformatf("%s: %0d hits, %0d words", name, widths.size(), codes.size()));
        end else begin
            for (index = 0; index < widths.size(); index++) begin
                cases++;
                if (!fits(widths[index], codes[index], overflows[index]))
                    fail($sformatf("%s, hit %0d: code %0d, overflow %b, high %.3f ns (%.3f periods)",
                                   name, index + 1, codes[index], overflows[index], widths[index],
                                   widths[index] / period));
            end
        end
        forget();
    endtask

    task automatic check_reset(input string name);
        cases++;
        if ($isunknown(outputs))
            fail($sformatf("%s: unknown output: code %b, overflow %b, valid %b", name, code, overflow, valid));
        else if (outputs != 10'd0)
            fail($sformatf("%s: code %0d, overflow %b, valid %b", name, code, overflow, valid));
    endtask

    // a pulse on hit that starts lead ns before a clock edge
    task automatic drive(input real lead, input real width);
        @(posedge clk);
        #(period - lead) pulse = 1'b1;
        #(width) pulse = 1'b0;
    endtask

    task automatic charge_case(input string name, input real charge);
        channel.inject(charge);
        settle(1);
        judge($sformatf("%s, %.2f fC", name, charge));
    endtask

    task automatic pulse_case(input string name, input real lead, input real width);
        drive(lead, width);
        settle(1);
        judge($sformatf("%s, %.3f ns from %.3f ns before an edge", name, width, lead));
    endtask

    real short_widths[] = '{0.2, 1.0, 3.0, 5.0, 12.0, 24.0};
    real phases[] = '{0.1, 6.25, 12.5, 18.75};
    real leads[] = '{0.01, 0.5, 3.0};
    real overhangs[] = '{0.01, 0.5, 3.0, 25.0, 50.0, 100.0};
    real gaps[] = '{30.0, 40.0, 60.0};
    real long_periods[] = '{254.5, 255.5, 256.5, 257.5, 300.0, 1000.0};

    initial begin
        integer index;
        real charge;
        real first;
        real second;
        real gap;
        real released;

        // reset before the first clock edge; x to 0 on rst_n is the edge the reset needs
        rst_n = 1'b0;
        pulse = 1'b0;
        void'($urandom(seed));
        #5.0;
        check_reset("reset before the first clock edge");
        repeat (4) @(posedge clk);
        check_reset("reset over four clock edges");
        @(negedge clk) rst_n = 1'b1;
        watching = 1'b1;
        repeat (8) @(posedge clk);
        check_reset("idle after reset");
        forget();

        // charges over the whole range, log-uniform, at random phases
        for (index = 0; index < 200; index++) begin
            charge = 2.5 * $exp(uniform() * $ln(400.0 / 2.5));
            #(uniform() * period);
            charge_case("random charge", charge);
            #(uniform() * 200.0);
        end

        // hits shorter than a period
        foreach (short_widths[width])
            foreach (phases[phase])
                pulse_case("short hit", period - phases[phase], short_widths[width]);

        // hits across a clock edge
        foreach (leads[lead])
            foreach (overhangs[overhang])
                pulse_case("hit across an edge", leads[lead], leads[lead] + overhangs[overhang]);

        // back-to-back hits
        for (index = 0; index < 12; index++) begin
            first = 2.5 * $exp(uniform() * $ln(150.0 / 2.5));
            second = 2.5 * $exp(uniform() * $ln(150.0 / 2.5));
            gap = 30.0 + 50.0 * uniform();
            #(uniform() * period);
            channel.inject(first);
            settle(1);
            #(gap) channel.inject(second);
            settle(2);
            judge($sformatf("back-to-back charges %.2f and %.2f fC, %.3f ns apart", first, second, gap));
        end
        foreach (gaps[gap_index]) begin
            drive(uniform() * period, 3.0 * period);
            #(gaps[gap_index]) pulse = 1'b1;
            #(3.0 * period) pulse = 1'b0;
            settle(2);
            judge($sformatf("back-to-back hits of three periods, %.3f ns apart", gaps[gap_index]));
        end
        drive(uniform() * period, 5.0);
        #(5.0 * period) pulse = 1'b1;
        #5.0 pulse = 1'b0;
        settle(2);
        judge("back-to-back hits of 5 ns, five periods apart");

        // beyond 255 periods
        foreach (long_periods[count])
            pulse_case("long hit", 0.5 + 24.0 * uniform(), long_periods[count] * period);
        charge_case("overflowing charge", 600.0);
        charge_case("overflowing charge", 1000.0);

        // reset held from the middle of a hit past its end: no word from the cut hit
        channel.inject(100.0);
        #400.0;
        @(negedge clk);
        cases++;
        if (hit !== 1'b1)
            fail("reset in a hit: the hit is not high at the reset");
        rst_n = 1'b0;
        #0.5 check_reset("reset in a hit");
        settle(1);
        @(negedge clk) rst_n = 1'b1;
        repeat (6) @(posedge clk);
        cases++;
        if (codes.size() != 0)
            fail($sformatf("reset in a hit: %0d words from the cut hit, code %0d", codes.size(), codes[0]));
        forget();
        charge_case("hit after a reset in a hit", 50.0);

        // reset released while the hit is still high: the rest of the hit is counted as a hit
        channel.inject(100.0);
        #400.0;
        @(negedge clk) rst_n = 1'b0;
        #0.5 check_reset("reset pulse in a hit");
        repeat (8) @(negedge clk);
        rst_n = 1'b1;
        released = $realtime;
        cases++;
        if (hit !== 1'b1)
            fail("reset pulse in a hit: the hit is not high at the release");
        settle(1);
        cases++;
        if (codes.size() != 1)
            fail($sformatf("reset pulse in a hit: %0d words", codes.size()));
        else if (!fits(fell_at - released, codes[0], overflows[0]))
            fail($sformatf("reset pulse in a hit: code %0d, overflow %b, %.3f ns from the release to the end",
                           codes[0], overflows[0], fell_at - released));
        forget();
        charge_case("hit after a reset pulse in a hit", 50.0);

        cases++;
        if (unknown_samples > 0)
            fail($sformatf("%0d clock periods with an unknown output after reset", unknown_samples));

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        // without +no_fatal a failure exits 1, since $error would exit 0
        if (failures > 0 && !$test$plusargs("no_fatal"))
            $fatal(1, "counter_tb: %0d failures", failures);
        $finish;
    end

    initial begin
        #20.0e6;
        $fatal(1, "counter_tb: no end after 20 ms");
    end

endmodule
