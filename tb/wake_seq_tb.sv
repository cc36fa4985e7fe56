//------------------------------------------------------------------------------
// wake_seq_tb.sv  self-checking testbench of the wake-up sequencer
//------------------------------------------------------------------------------

`timescale 1us / 1ns

module wake_seq_tb #(
    parameter int N_INIT   = 4,
    parameter int N_SETTLE = 5,
    parameter int N_MODE   = 70,
    parameter int N_EEG    = 70
);

    localparam real PERIOD   = 30.518;   // 32.768 kHz
    localparam real APERTURE = 0.010;

    // The RTL has no timing, so APERTURE stands for the setup and hold window of the first
    // flop of each synchroniser. A request edge inside it may be taken at either clock edge.
    localparam int  SEED     = 20261;

    localparam int  TOTAL      = N_INIT + N_SETTLE;
    localparam int  COUNT_MAX  = (N_MODE > N_EEG) ? ((N_MODE > N_SETTLE) ? N_MODE : N_SETTLE)
                                                  : ((N_EEG > N_SETTLE) ? N_EEG : N_SETTLE);
    localparam int  LONGEST    = N_INIT + COUNT_MAX;
    localparam int  MAX_CYCLES = 60 * LONGEST * LONGEST + 40000;   // under half is used

    //--------------------------------------------------------------------------
    // Design under test
    //--------------------------------------------------------------------------

    logic clk     = 1'b0;
    logic rst_n   = 1'b1;
    logic en_req  = 1'b0;
    logic eeg_req = 1'b0;
    logic en, init, ready, eeg, eeg_b;

    wake_seq #(
        .N_INIT  (N_INIT),
        .N_SETTLE(N_SETTLE),
        .N_MODE  (N_MODE),
        .N_EEG   (N_EEG)
    ) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en_req (en_req),
        .eeg_req(eeg_req),
        .en     (en),
        .init   (init),
        .ready  (ready),
        .eeg    (eeg),
        .eeg_b  (eeg_b)
    );

    always #(PERIOD / 2) clk = ~clk;

    //--------------------------------------------------------------------------
    // Reference model
    //--------------------------------------------------------------------------

    // The model holds every state that the specification allows at once, and each check
    // keeps those that match the outputs. A state is one integer code that packs
    //   awake      clocks since the sequencer left OFF, -1 in OFF, saturating at N_INIT + 1
    //   remaining  clocks until ready
    //   setting    1 for the EEG setting
    //   samples    the two stages of each synchroniser, bit 1 the newer
    // A change of the synchronised eeg_req during init or on its last edge leaves init
    // whole and is followed by the count of a wake-up in the new setting. Later, it
    // restarts the count from that edge with N_MODE or N_SETTLE.
    int      model[$];
    int      scratch[$];
    bit      model_known = 1'b0;
    realtime request_change = -1.0e9;
    realtime gain_change    = -1.0e9;
    realtime reset_release  = -1.0e9;
    realtime last_clock     = -1.0e9;
    realtime last_reset     = -1.0e9;
    realtime edge_time;
    int      failures = 0;
    int      checks   = 0;
    integer  seed     = SEED;

    function automatic int wake_count(input bit setting);
        return setting ? N_EEG : N_SETTLE;
    endfunction

    function automatic int change_count(input bit setting);
        return setting ? N_MODE : N_SETTLE;
    endfunction

    function automatic int pack(input int awake, input int remaining, input bit setting,
                                input int en_samples, input int gain_samples);
        return en_samples + 4 * gain_samples + 16 * setting + 32 * (awake + 1)
               + 8192 * remaining;
    endfunction

    function automatic int awake_of(input int code);
        return code / 32 % 256 - 1;
    endfunction

    function automatic int remaining_of(input int code);
        return code / 8192;
    endfunction

    function automatic bit setting_of(input int code);
        return code / 16 % 2;
    endfunction

    function automatic logic [4:0] outputs_of(input int code);
        int awake;
        bit setting;
        awake   = awake_of(code);
        setting = setting_of(code);
        return {awake >= 0, awake >= 0 && awake < N_INIT, awake >= 0 && remaining_of(code) == 0,
                setting, !setting};
    endfunction

    function automatic int next_code(input int code, input bit en_sample, input bit gain_sample);
        int awake, remaining, en_samples, gain_samples;
        bit setting, requested;
        awake        = awake_of(code);
        remaining    = remaining_of(code);
        setting      = setting_of(code);
        en_samples   = code % 4;
        gain_samples = code / 4 % 4;
        requested    = gain_samples % 2;

        if (en_samples % 2 == 0) begin
            awake     = -1;
            remaining = 0;
            setting   = 1'b0;
        end else if (awake < 0) begin
            awake     = 0;
            setting   = requested;
            remaining = N_INIT + wake_count(setting);
        end else begin
            if (awake <= N_INIT) awake = awake + 1;
            if (requested != setting) begin
                setting   = requested;
                remaining = (awake <= N_INIT) ? N_INIT - awake + wake_count(setting)
                                              : change_count(setting);
            end else if (remaining > 0) begin
                remaining = remaining - 1;
            end
        end

        return pack(awake, remaining, setting, 2 * en_sample + en_samples / 2,
                    2 * gain_sample + gain_samples / 2);
    endfunction

    function automatic string describe_one(input int code);
        string phase;
        int    awake;
        awake = awake_of(code);
        if (awake < 0)                    phase = "OFF";
        else if (awake < N_INIT)          phase = $sformatf("RESET %0d of %0d", awake + 1, N_INIT);
        else if (remaining_of(code) > 0)  phase = $sformatf("SETTLE, %0d left", remaining_of(code));
        else                              phase = "ON";
        return $sformatf("%s %s, synchronisers %0d%0d %0d%0d", phase,
                         setting_of(code) ? "EEG" : "unity", code / 2 % 2, code % 2,
                         code / 8 % 2, code / 4 % 2);
    endfunction

    function automatic string describe();
        string text;
        text = "";
        foreach (model[index]) begin
            if (text == "") text = describe_one(model[index]);
            else            text = {text, " | ", describe_one(model[index])};
        end
        if (text == "") text = "none";
        return text;
    endfunction

    task automatic collect(input int code);
        foreach (scratch[index]) if (scratch[index] == code) return;
        scratch.push_back(code);
    endtask

    task automatic advance(input bit en_low, input bit en_high, input bit gain_low,
                           input bit gain_high);
        scratch.delete();
        foreach (model[index]) begin
            for (int en_sample = 0; en_sample <= 1; en_sample++) begin
                if (en_sample ? !en_high : !en_low) continue;
                for (int gain_sample = 0; gain_sample <= 1; gain_sample++) begin
                    if (gain_sample ? !gain_high : !gain_low) continue;
                    collect(next_code(model[index], en_sample, gain_sample));
                end
            end
        end
    endtask

    task automatic reset_model();
        model.delete();
        model.push_back(pack(-1, 0, 1'b0, 0, 0));
    endtask

    // Every state that shows these outputs, to take up the thread after a failure. Each
    // synchroniser is taken to hold the present level of its request, because the whole
    // set is too large for the search of the next steps.
    task automatic model_from(input logic [4:0] outputs);
        int code;
        model.delete();
        for (int awake = -1; awake <= N_INIT + 1; awake++)
            for (int remaining = 0; remaining <= LONGEST; remaining++)
                for (int setting = 0; setting <= 1; setting++) begin
                    code = pack(awake, remaining, setting, 3 * en_req, 3 * eeg_req);
                    if (outputs_of(code) === outputs) model.push_back(code);
                end
    endtask

    // timing of the inputs
    always @(en_req)  request_change = $realtime;
    always @(eeg_req) gain_change    = $realtime;
    always @(posedge rst_n) reset_release = $realtime;
    always @(posedge clk)   last_clock    = $realtime;
    always @(negedge rst_n) last_reset    = $realtime;

    // clock step, taken once the aperture has closed
    always @(posedge clk) begin
        edge_time = $realtime;
        #(APERTURE);
        if (model_known && !rst_n) begin
            reset_model();
        end else if (model_known) begin
            bit en_moved, gain_moved;
            en_moved   = request_change >= edge_time - APERTURE;
            gain_moved = gain_change >= edge_time - APERTURE;
            advance(en_moved || !en_req, en_moved || en_req, gain_moved || !eeg_req,
                    gain_moved || eeg_req);

            // a release inside the aperture may come before or after this edge
            if (reset_release >= edge_time - APERTURE)
                foreach (model[index]) collect(model[index]);
            model = scratch;
        end
    end

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------

    task automatic fail(input string where, input string what);
        failures++;
        $display("FAIL at %0.3f us, %s: %s; model %s; outputs en %b init %b ready %b eeg %b eeg_b %b",
                 $realtime, where, what, describe(), en, init, ready, eeg, eeg_b);
    endtask

    task automatic check(input string where);
        logic [4:0] outputs;
        outputs = {en, init, ready, eeg, eeg_b};

        checks++;
        if ($isunknown(outputs)) fail(where, "unknown output");

        checks++;
        scratch.delete();
        foreach (model[index]) if (outputs_of(model[index]) === outputs) scratch.push_back(model[index]);
        if (scratch.size() == 0) begin
            fail(where, "outputs outside the model");
            if (!$isunknown(outputs)) model_from(outputs);
        end else begin
            model = scratch;
        end
    endtask

    always @(negedge clk) if (model_known) check("clock");

    always @(negedge rst_n) begin
        reset_model();
        model_known = 1'b1;
        #0.001 check("reset asserted");
    end

    always @(posedge rst_n) if (model_known) #0.001 check("reset released");

    // Outputs come from registers, so they move only on a clock edge or the reset.
    // Both times are taken in the active region, before the registers update.
    always @(en, init, ready, eeg, eeg_b) begin
        if (model_known) begin
            checks++;
            if ($realtime != last_clock && $realtime != last_reset)
                fail("output change", "off a clock edge and the reset");
        end
    end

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

    // wake-up length in the requested setting
    function automatic int span();
        return N_INIT + wake_count(eeg_req);
    endfunction

    task automatic settle_off();
        en_req = 1'b0;
        cycles(4);
    endtask

    // request held until well into ON
    task automatic wake(input real rise, input real fall);
        after_edge(rise);
        en_req = 1'b1;
        cycles(span() + 4);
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

    task automatic ready_in(input bit setting);
        eeg_req = setting;
        after_edge(0.3 * PERIOD);
        en_req = 1'b1;
        cycles(span() + 4);
    endtask

    //--------------------------------------------------------------------------
    // Stimulus of en_req, in the setting that eeg_req holds
    //--------------------------------------------------------------------------

    real near_edge [7] = '{-0.020, -0.005, -0.001, 0.0, 0.001, 0.005, 0.020};
    real widths    [9] = '{0.001, 0.1, 1.0, 5.0, 10.0, 15.0, 20.0, 29.0, 30.5};

    task automatic wake_ups();
        real offset;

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
        for (int hold = 1; hold <= span() + 4; hold++) begin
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
        for (int hold = 2; hold <= span() + 4; hold++) begin
            for (int gap = 0; gap <= 2; gap++) begin
                after_edge(0.7 * PERIOD);
                en_req = 1'b1;
                cycles(hold);
                #(0.7 * PERIOD);
                en_req = 1'b0;
                #((gap == 0) ? 0.5 * PERIOD : gap * PERIOD);
                en_req = 1'b1;
                cycles(span() + 4);
                settle_off();
            end
        end

        // rst_n asserted in OFF, RESET, SETTLE and ON, with the request kept or dropped
        for (int hold = 0; hold <= span() + 4; hold++) begin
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
                cycles(span() + 4);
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
            cycles(span() + 4);
            settle_off();
        end
    endtask

    //--------------------------------------------------------------------------
    // Stimulus of eeg_req
    //--------------------------------------------------------------------------

    // One change at every half cycle of a wake-up, from one cycle before en_req to three
    // after ready. en_req rises 0.3 of a period after an edge, so the change falls 0.3 or
    // 0.8 of a period after one and is taken at a known edge.
    task automatic change_in_wake_up(input bit from);
        int last;
        last = 2 * (N_INIT + wake_count(from) + 3);
        for (int step = -2; step <= last; step++) begin
            eeg_req = from;
            cycles(3);
            after_edge(0.3 * PERIOD);
            if (step < 0) begin
                eeg_req = !from;
                #(-step * 0.5 * PERIOD);
                en_req = 1'b1;
            end else begin
                en_req = 1'b1;
                #(step * 0.5 * PERIOD);
                eeg_req = !from;
            end
            cycles(LONGEST + 4);
            settle_off();
        end
    endtask

    // a change after ready and its return, over one period and close to the edge
    task automatic change_after_ready(input bit from);
        real offset;
        ready_in(from);
        for (int step = 0; step < 32 + 7; step++) begin
            if (step < 32) offset = PERIOD * step / 32.0;
            else if (near_edge[step - 32] < 0.0) offset = PERIOD + near_edge[step - 32];
            else offset = near_edge[step - 32];
            after_edge(offset);
            eeg_req = !from;
            cycles(change_count(!from) + 4);
            after_edge(offset);
            eeg_req = from;
            cycles(change_count(from) + 4);
        end
        settle_off();
    endtask

    // two changes from half a cycle apart to beyond the new count, then pulses shorter
    // than a cycle
    task automatic changes_back_to_back(input bit from);
        ready_in(from);
        for (int gap = 1; gap <= 2 * (change_count(!from) + 4); gap++) begin
            after_edge(0.3 * PERIOD);
            eeg_req = !from;
            #(gap * 0.5 * PERIOD);
            eeg_req = from;
            cycles(LONGEST + 4);
        end
        foreach (widths[index]) begin
            for (int step = 0; step < 8; step++) begin
                after_edge(PERIOD * step / 8.0);
                eeg_req = !from;
                #(widths[index]);
                eeg_req = from;
                cycles(LONGEST + 4);
            end
        end
        settle_off();
    endtask

    // eeg_req moved while en_req is low, and around the fall of en_req
    task automatic changes_while_off();
        en_req = 1'b0;
        cycles(4);
        for (int step = 0; step < 16; step++) begin
            after_edge(PERIOD * step / 16.0);
            eeg_req = !eeg_req;
            cycles(step % 4);
        end
        foreach (widths[index]) begin
            after_edge(PERIOD * index / 9.0);
            eeg_req = 1'b1;
            #(widths[index]);
            eeg_req = 1'b0;
            cycles(3);
        end

        for (int from = 0; from <= 1; from++) begin
            for (int step = -4; step <= 4; step++) begin
                ready_in(from);
                after_edge(0.3 * PERIOD);
                if (step < 0) begin
                    eeg_req = !from;
                    #(-step * 0.5 * PERIOD);
                    en_req = 1'b0;
                end else begin
                    en_req = 1'b0;
                    #(step * 0.5 * PERIOD);
                    eeg_req = !from;
                end
                cycles(6);
            end
        end
    endtask

    // rst_n asserted while the count of a change runs, with the request kept
    task automatic reset_in_change(input bit from);
        for (int hold = 0; hold <= change_count(!from) + 2; hold++) begin
            ready_in(from);
            after_edge(0.3 * PERIOD);
            eeg_req = !from;
            cycles(2 + hold);
            #(0.3 * PERIOD);
            rst_n = 1'b0;
            after_edge(0.6 * PERIOD);
            rst_n = 1'b1;
            cycles(LONGEST + 4);
            settle_off();
        end
    endtask

    // seeded random edges of both requests, mostly eeg_req
    task automatic random_changes(input int count);
        int wait_cycles;
        for (int event_index = 0; event_index < count; event_index++) begin
            if (fraction() < 0.5) wait_cycles = $unsigned($random(seed)) % 4;
            else                  wait_cycles = $unsigned($random(seed)) % (LONGEST + 8);
            cycles(wait_cycles);
            #(PERIOD * fraction());
            if (fraction() < 0.25) en_req  = !en_req;
            else                   eeg_req = !eeg_req;
        end
        cycles(LONGEST + 4);
        eeg_req = 1'b0;
        settle_off();
    endtask

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------

    initial begin
        // reset test: rst_n is first asserted before any clock edge, while the state is unknown
        #(0.25 * PERIOD);
        rst_n = 1'b0;
        cycles(2);
        #(0.6 * PERIOD);
        rst_n = 1'b1;
        cycles(3);

        eeg_req = 1'b0;
        wake_ups();
        eeg_req = 1'b1;
        cycles(3);
        wake_ups();

        for (int from = 0; from <= 1; from++) begin
            change_in_wake_up(from);
            change_after_ready(from);
            changes_back_to_back(from);
            reset_in_change(from);
        end
        changes_while_off();
        random_changes(800);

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
