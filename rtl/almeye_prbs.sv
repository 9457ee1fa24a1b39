// PRBS7 and PRBS15 words

module almeye_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    output logic [31:0] word
);

    logic [14:0] state;
    logic [14:0] next_state, state7, state15;
    logic [31:0] next_word, word7, word15;

    // Run each LFSR 32 bits a cycle, first bit in bit 0. The two are unrolled apart and selected at the end, so
    // the selection is not in the 32-step chain.
    always @* begin
        state7 = state;
        state15 = state;
        for (int i = 0; i < 32; i++) begin
            word7[i]  = state7[6] ^ state7[5];
            state7    = {state7[13:0], word7[i]};
            word15[i] = state15[14] ^ state15[13];
            state15   = {state15[13:0], word15[i]};
        end
        next_word = prbs15 ? word15 : word7;
        next_state = prbs15 ? state15 : state7;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= 15'h7FFF;
            word  <= 32'd0;
        end else begin
            state <= next_state;
            word  <= next_word;
        end

endmodule

module almeye_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    input  logic [31:0] word,
    input  logic        valid,
    output logic [31:0] errors,
    output logic        errors_valid
);

    // Until lock every bit is predicted from the received bits before it, which counts one wrong bit three
    // times. After two clean words the reference runs on its own, so each wrong bit counts once.
    logic [14:0] history, reference;
    logic        locked;
    logic [1:0]  clean;
    logic [46:0] window;
    logic [31:0] predicted, self_errors, locked_errors;
    logic [14:0] run, run7, run15;
    logic [31:0] expected7, expected15;
    logic [5:0]  burst;
    logic        following, burst_fits;

    assign window = {word, history};
    always @* begin
        for (int i = 0; i < 32; i++)
            predicted[i] = prbs15 ? (window[i + 1] ^ window[i]) : (window[i + 9] ^ window[i + 8]);
        self_errors = word ^ predicted;

        // the two references are unrolled apart, as in the generator
        run7 = reference;
        run15 = reference;
        for (int i = 0; i < 32; i++) begin
            expected7[i] = run7[6] ^ run7[5];
            run7 = {run7[13:0], expected7[i]};
            expected15[i] = run15[14] ^ run15[13];
            run15 = {run15[13:0], expected15[i]};
        end
        locked_errors = word ^ (prbs15 ? expected15 : expected7);
        run = prbs15 ? run15 : run7;

        burst = 6'd0;
        for (int i = 0; i < 32; i++) burst = burst + {5'd0, locked_errors[i]};

        // A burst of more than one slice's bits means the reference slipped, so lock again. The previous word's
        // burst decides, which keeps the 32-bit count off the path into the slice counters.
        following = locked && burst_fits;
        errors = !valid ? 32'd0 : following ? locked_errors : self_errors;
        errors_valid = valid;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history      <= 15'd0;
            reference    <= 15'd0;
            locked       <= 1'b0;
            clean        <= 2'd0;
            burst_fits   <= 1'b0;
        end else begin
            if (valid) begin
                history <= word[31:17];
                burst_fits <= !locked || burst <= 6'd8;
                if (following) reference <= run;
                else begin
                    locked <= 1'b0;
                    if (self_errors != 32'd0) clean <= 2'd0;
                    else if (clean != 2'd2) clean <= clean + 2'd1;
                    else begin
                        locked    <= 1'b1;
                        for (int k = 0; k < 15; k++) reference[k] <= word[31 - k];
                    end
                end
            end
        end

endmodule
