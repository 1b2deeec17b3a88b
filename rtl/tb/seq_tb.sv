// Self-checking testbench of the wake-up sequencer
`timescale 1ns / 1ps

module seq_tb;
    localparam int READY_CYCLES = 9;
    localparam real PERIOD = 20.0;
    localparam int PHASES = 42;
    localparam int RANDOM_EVENTS = 400;
    localparam int MESSAGE_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b1;
    logic en;
    logic ready;

    seq #(.READY_CYCLES(READY_CYCLES)) dut (.clk, .rst_n, .pd, .en, .ready);

    always #(PERIOD / 2) clk = !clk;

    // failures and coverage
    int failures = 0;
    int checks = 0;
    int en_rises = 0;
    int ready_rises = 0;
    int phases_swept = 0;
    int restarts = 0;
    int write_cases = 0;
    int resets_pd_high = 0;
    int resets_pd_low = 0;
    bit checking = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGE_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // reference model
    // PD passes two CLK rises to EN. READY is high after a rise when EN is high and was high after each of the
    // READY_CYCLES rises before it, so it rises exactly READY_CYCLES clocks after EN and falls with it.
    logic model_meta = 1'b1;
    logic model_en = 1'b0;
    logic model_ready = 1'b0;
    logic [READY_CYCLES-1:0] en_history = '0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_meta = 1'b1;
            model_en = 1'b0;
            model_ready = 1'b0;
            en_history = '0;
        end else begin
            model_en = !model_meta;
            model_ready = model_en && &en_history;
            model_meta = pd;
            en_history = {en_history[READY_CYCLES-2:0], model_en};
        end
    end

    // outputs against the model, once between rises
    logic en_last = 1'b0;
    logic ready_last = 1'b0;
    int clocks_since_en_rise = 0;

    always @(negedge clk) begin
        if (checking) begin
            checks++;
            // Icarus 13 takes any concatenation as unknown in $isunknown, so each output is tested alone
            if ($isunknown(en) || $isunknown(ready)) begin
                fail($sformatf("unknown output, EN %b READY %b", en, ready));
            end else begin
                if (en !== model_en)
                    fail($sformatf("EN is %b, expected %b", en, model_en));
                if (ready !== model_ready)
                    fail($sformatf("READY is %b, expected %b", ready, model_ready));

                // READY exactly READY_CYCLES clocks after EN rises
                if (en && !en_last) begin
                    en_rises++;
                    clocks_since_en_rise = 0;
                end else if (en) begin
                    clocks_since_en_rise++;
                end
                if (ready && !ready_last) begin
                    ready_rises++;
                    if (!en || clocks_since_en_rise != READY_CYCLES)
                        fail($sformatf("READY rose %0d clocks after EN", clocks_since_en_rise));
                end
                if (en && !ready && clocks_since_en_rise >= READY_CYCLES)
                    fail($sformatf("READY still low %0d clocks after EN", clocks_since_en_rise));
                if (ready && !en)
                    fail("READY high while EN is low");
            end
            en_last = en;
            ready_last = ready;
        end
    end

    // EN and READY move only at a CLK rise or a RST_N fall
    realtime last_rise = -1.0;
    realtime last_reset = -1.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(en) begin
        if (checking && $realtime != last_rise && $realtime != last_reset)
            fail("EN changed off a CLK rise");
    end

    always @(ready) begin
        if (checking && $realtime != last_rise && $realtime != last_reset)
            fail("READY changed off a CLK rise");
    end

    // fixed-seed random source, the same in every simulator
    int unsigned random_state = 32'h2545_f491;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // Every change is made between CLK edges. A change at a rise is a race in a zero-delay simulation, so the
    // sweep goes to 1 ps on either side of it instead. Verilator 5.046 drops a CLK fall when a delayed process
    // resumes at that instant, so no bench delay ends on a fall either.
    function automatic real random_phase();
        int unsigned picoseconds = 1 + next_random() % 19999;
        return (picoseconds == 10000 ? 10001 : picoseconds) * 0.001;
    endfunction

    task automatic after_rise(input real phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic reset_pulse(input logic pd_level, input real phase, input real length);
        after_rise(phase);
        pd = pd_level;
        rst_n = 1'b0;
        #0.001;
        if (en !== 1'b0 || ready !== 1'b0)
            fail("RST_N did not clear EN and READY at once");
        if (pd_level)
            resets_pd_high++;
        else
            resets_pd_low++;
        #(length - 0.001);
        rst_n = 1'b1;
    endtask

    real phase;
    int unsigned draw;

    initial begin
        // first reset with PD high
        #1;
        rst_n = 1'b0;
        checking = 1'b1;
        wait_clocks(3);
        #3;
        rst_n = 1'b1;
        wait_clocks(5);

        // reset released with PD already low
        reset_pulse(1'b0, 4.0, 63.0);
        wait_clocks(READY_CYCLES + 4);

        // PD edges swept across the CLK period
        for (int step = 0; step < PHASES; step++) begin
            phase = step == 0 ? 0.001 : step == PHASES - 1 ? PERIOD - 0.001 : step * 0.5 - 0.25;
            after_rise(phase);
            pd = 1'b1;
            wait_clocks(3);
            after_rise(phase);
            pd = 1'b0;
            wait_clocks(READY_CYCLES + 3);
            phases_swept++;
        end

        // PD pulses while READY is high, some sampled by a rise and some not
        for (int width = 1; width <= 50; width += 7) begin
            after_rise(5.3);
            pd = 1'b1;
            #(width * 0.5);
            pd = 1'b0;
            if (width * 0.5 + 5.3 > PERIOD)
                restarts++;
            wait_clocks(READY_CYCLES + 3);
        end

        // PD raised during a write cycle; EN must hold until the rise after next
        for (int step = 0; step < 4; step++) begin
            phase = step == 0 ? 0.5 : step == 1 ? 1.8 : step == 2 ? 2.2 : 2.6;
            after_rise(phase);
            pd = 1'b1;
            for (int tick = 0; tick < 50 && phase + 0.45 * (tick + 1) < PERIOD; tick++) begin
                #0.45;
                if (en !== 1'b1)
                    fail($sformatf("EN fell %0.2f ns into the write cycle", phase + 0.45 * (tick + 1)));
            end
            @(posedge clk);
            #0.001;
            if (en !== 1'b1)
                fail("EN fell at the first rise after PD");
            @(posedge clk);
            #0.001;
            if (en !== 1'b0)
                fail("EN still high two rises after PD");
            write_cases++;
            wait_clocks(2);
            after_rise(3.0);
            pd = 1'b0;
            wait_clocks(READY_CYCLES + 3);
        end

        // RST_N pulses with PD high and with PD low, short and long
        for (int step = 0; step < 4; step++) begin
            phase = step == 0 ? 0.001 : step == 3 ? PERIOD - 0.002 : step * 6.0;
            reset_pulse(1'b0, phase, 0.5);
            wait_clocks(READY_CYCLES + 3);
            reset_pulse(1'b0, phase, 47.3);
            wait_clocks(READY_CYCLES + 3);
            reset_pulse(1'b1, phase, 0.5);
            wait_clocks(4);
            reset_pulse(1'b1, phase, 47.3);
            wait_clocks(4);
            after_rise(phase);
            pd = 1'b0;
            wait_clocks(READY_CYCLES + 3);
        end

        // random PD toggles and resets
        for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
            draw = next_random();
            wait_clocks(1 + draw % 13);
            #(random_phase());
            draw = next_random();
            if (draw % 20 == 0) begin
                pd = draw[8];
                rst_n = 1'b0;
                if (pd)
                    resets_pd_high++;
                else
                    resets_pd_low++;
                wait_clocks(1 + (draw >> 9) % 4);
                #(random_phase());
                rst_n = 1'b1;
            end else begin
                pd = !pd;
            end
        end
        after_rise(2.0);
        pd = 1'b0;
        wait_clocks(READY_CYCLES + 3);

        // a pass needs every case to have run, and every CLK fall checked
        if (checks != int'(($realtime - PERIOD / 2) / PERIOD))
            fail($sformatf("%0d checks in %0.3f ns, so the simulator missed CLK falls", checks, $realtime));
        if (phases_swept != PHASES || write_cases != 4 || restarts < 3 || resets_pd_high < 8 || resets_pd_low < 8
                || en_rises < 100 || ready_rises < 80)
            fail("coverage short");

        $display("checks %0d, EN rises %0d, READY rises %0d, PD phases %0d, restarts %0d, write cases %0d, resets with PD high %0d and low %0d",
                 checks, en_rises, ready_rises, phases_swept, restarts, write_cases, resets_pd_high, resets_pd_low);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
