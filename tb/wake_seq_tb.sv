//------------------------------------------------------------------------------
// wake_seq_tb.sv  self-checking testbench of the wake-up sequencer
//------------------------------------------------------------------------------

`timescale 1us / 1ns

module wake_seq_tb #(
    parameter int N_INIT   = 4,
    parameter int N_SETTLE = 5
);

    localparam real PERIOD     = 30.518;   // 32.768 kHz
    localparam real APERTURE   = 0.010;
    localparam int  MAX_CYCLES = 12000;    // the stimulus takes about 4000

    // The RTL has no timing, so APERTURE stands for the setup and hold window of the first
    // synchroniser flop. A request edge inside it may be taken at either clock edge.
    localparam int  SEED       = 20261;

    localparam int  TOTAL = N_INIT + N_SETTLE;
    localparam int  CODES = 4 * (TOTAL + 2);

    //--------------------------------------------------------------------------
    // Design under test
    //--------------------------------------------------------------------------

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic en_req = 1'b0;
    logic en, init, ready;

    wake_seq #(
        .N_INIT  (N_INIT),
        .N_SETTLE(N_SETTLE)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en_req(en_req),
        .en    (en),
        .init  (init),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    //--------------------------------------------------------------------------
    // Reference model
    //--------------------------------------------------------------------------

    // The model holds every state that the specification allows at once, and each check
    // keeps those that match the outputs. A state is coded as 4 * (awake + 1) + samples: awake counts the clocks since the
    // sequencer left OFF (-1 in OFF, saturating at TOTAL in ON), and samples holds the two
    // synchroniser stages (bit 1 the newer).
    typedef logic [CODES-1:0] states_t;

    localparam states_t RESET_STATES = states_t'(1);

    states_t model;
    bit      model_known = 1'b0;
    realtime request_change = -1.0e9;
    realtime reset_release  = -1.0e9;
    realtime edge_time;
    int      failures = 0;
    int      checks   = 0;
    integer  seed     = SEED;

    function automatic int awake_of(input int code);
        return code / 4 - 1;
    endfunction

    function automatic logic [2:0] outputs_of(input int code);
        int awake;
        awake = awake_of(code);
        return {awake >= 0, awake >= 0 && awake < N_INIT, awake == TOTAL};
    endfunction

    function automatic int next_code(input int code, input bit sample);
        int awake, samples;
        awake   = awake_of(code);
        samples = code % 4;
        if (samples % 2 == 0)    awake = -1;
        else if (awake < TOTAL)  awake = awake + 1;
        return 4 * (awake + 1) + 2 * sample + samples / 2;
    endfunction

    function automatic states_t advance(input states_t from, input bit may_be_low,
                                        input bit may_be_high);
        states_t to;
        to = '0;
        for (int code = 0; code < CODES; code++) begin
            if (from[code]) begin
                if (may_be_low)  to[next_code(code, 1'b0)] = 1'b1;
                if (may_be_high) to[next_code(code, 1'b1)] = 1'b1;
            end
        end
        return to;
    endfunction

    function automatic states_t matching(input states_t from, input logic [2:0] outputs);
        states_t kept;
        kept = '0;
        for (int code = 0; code < CODES; code++)
            if (from[code] && outputs_of(code) === outputs) kept[code] = 1'b1;
        return kept;
    endfunction

    function automatic string describe(input states_t states);
        string text, phase;
        int    awake;
        text = "";
        for (int code = 0; code < CODES; code++) begin
            if (!states[code]) continue;
            awake = awake_of(code);
            if (awake < 0)             phase = "OFF";
            else if (awake < N_INIT)   phase = $sformatf("RESET %0d of %0d", awake + 1, N_INIT);
            else if (awake < TOTAL)    phase = $sformatf("SETTLE %0d of %0d", awake - N_INIT + 1,
                                                         N_SETTLE);
            else                       phase = "ON";
            phase = $sformatf("%s, synchroniser %0d%0d", phase, code / 2 % 2, code % 2);
            if (text == "") text = phase;
            else            text = {text, " | ", phase};
        end
        if (text == "") text = "none";
        return text;
    endfunction

    // timing of the inputs
    always @(en_req) request_change = $realtime;
    always @(posedge rst_n) reset_release = $realtime;

    // clock step, taken once the aperture has closed
    always @(posedge clk) begin
        edge_time = $realtime;
        #(APERTURE);
        if (model_known && !rst_n) begin
            model = RESET_STATES;
        end else if (model_known) begin
            bit moved;
            states_t stepped;
            moved   = request_change >= edge_time - APERTURE;
            stepped = advance(model, moved || !en_req, moved || en_req);

            // a release inside the aperture may come before or after this edge
            if (reset_release >= edge_time - APERTURE) stepped = stepped | model;
            model = stepped;
        end
    end

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------

    task automatic fail(input string where, input string what);
        failures++;
        $display("FAIL at %0.3f us, %s: %s; model %s; outputs en %b init %b ready %b",
                 $realtime, where, what, describe(model), en, init, ready);
    endtask

    task automatic check(input string where);
        logic [2:0] outputs;
        states_t    kept;
        outputs = {en, init, ready};

        checks++;
        if ($isunknown(outputs)) fail(where, "unknown output");

        checks++;
        kept = matching(model, outputs);
        if (kept == '0) begin
            fail(where, "outputs outside the model");
            if (!$isunknown(outputs)) model = matching('1, outputs);
        end else begin
            model = kept;
        end
    endtask

    always @(negedge clk) if (model_known) check("clock");

    always @(negedge rst_n) begin
        model       = RESET_STATES;
        model_known = 1'b1;
        #0.001 check("reset asserted");
    end

    always @(posedge rst_n) if (model_known) #0.001 check("reset released");

    //--------------------------------------------------------------------------
    // Stimulus helpers
    //--------------------------------------------------------------------------

    task automatic after_edge(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    function automatic real fraction();
        return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    task automatic settle_off();
        en_req = 1'b0;
        cycles(4);
    endtask

    // request held until well into ON
    task automatic wake(input real rise, input real fall);
        after_edge(rise);
        en_req = 1'b1;
        cycles(TOTAL + 4);
        after_edge(fall);
        en_req = 1'b0;
        cycles(4);
    endtask

    task automatic pulse(input real start, input real width);
        after_edge(start);
        en_req = 1'b1;
        #(width);
        en_req = 1'b0;
        cycles(5);
    endtask

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------

    real near_edge [7] = '{-0.020, -0.005, -0.001, 0.0, 0.001, 0.005, 0.020};
    real widths    [9] = '{0.001, 0.1, 1.0, 5.0, 10.0, 15.0, 20.0, 29.0, 30.5};

    initial begin
        real offset;

        // reset test: rst_n is first asserted before any clock edge, while the state is unknown
        #(0.25 * PERIOD);
        rst_n = 1'b0;
        cycles(2);
        #(0.6 * PERIOD);
        rst_n = 1'b1;
        cycles(3);

        // request edges over one period
        for (int step = 0; step < 32; step++) begin
            offset = PERIOD * step / 32.0;
            wake(offset, offset);
        end
        foreach (near_edge[index]) begin
            offset = (near_edge[index] < 0.0) ? PERIOD + near_edge[index] : near_edge[index];
            wake(offset, offset);
        end

        // pulses shorter than a cycle, on a grid and at seeded random phases
        foreach (widths[index]) begin
            for (int step = 0; step < 8; step++) pulse(PERIOD * step / 8.0, widths[index]);
            pulse(PERIOD - 0.001, widths[index]);
            pulse(PERIOD - widths[index] / 2.0, widths[index]);
        end
        for (int count = 0; count < 60; count++) begin
            offset = PERIOD * fraction();
            pulse(offset, 0.001 + (PERIOD - 0.002) * fraction());
        end

        // request dropped while synchronised, in RESET, in SETTLE and in ON
        for (int hold = 1; hold <= TOTAL + 4; hold++) begin
            for (int late = 0; late <= 1; late++) begin
                after_edge(0.3 * PERIOD);
                en_req = 1'b1;
                cycles(hold);
                #(late ? PERIOD : 0.3 * PERIOD);
                en_req = 1'b0;
                cycles(5);
            end
        end

        // back-to-back wake-ups: request low for half, one or two cycles
        for (int hold = 2; hold <= TOTAL + 4; hold++) begin
            for (int gap = 0; gap <= 2; gap++) begin
                after_edge(0.7 * PERIOD);
                en_req = 1'b1;
                cycles(hold);
                #(0.7 * PERIOD);
                en_req = 1'b0;
                #((gap == 0) ? 0.5 * PERIOD : gap * PERIOD);
                en_req = 1'b1;
                cycles(TOTAL + 4);
                settle_off();
            end
        end

        // rst_n asserted in OFF, RESET, SETTLE and ON, with the request kept or dropped
        for (int hold = 0; hold <= TOTAL + 4; hold++) begin
            for (int kept = 0; kept <= 1; kept++) begin
                after_edge(0.2 * PERIOD);
                en_req = (hold > 0);
                cycles(hold);
                #(0.3 * PERIOD);
                rst_n = 1'b0;
                after_edge(0.4 * PERIOD);
                en_req = kept;
                cycles(2);
                #(0.6 * PERIOD);
                rst_n = 1'b1;
                cycles(TOTAL + 4);
                settle_off();
            end
        end

        // reset released close to a clock edge
        for (int index = 0; index < 7; index++) begin
            en_req = 1'b1;
            after_edge(0.3 * PERIOD);
            rst_n = 1'b0;
            after_edge(PERIOD + near_edge[index]);
            rst_n = 1'b1;
            cycles(TOTAL + 4);
            settle_off();
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // simulated time bound
    initial begin
        #(PERIOD * MAX_CYCLES);
        $fatal(1, "time-out: the stimulus ran past %0d clock cycles", MAX_CYCLES);
    end

endmodule
