// PRBS7 and PRBS15 words

module almeye_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    output logic [31:0] word
);

    logic [14:0] state;
    logic [14:0] next_state;
    logic [31:0] next_word;

    // run the LFSR 32 bits a cycle, first bit in bit 0
    always @* begin
        next_state = state;
        for (int i = 0; i < 32; i++) begin
            next_word[i] = prbs15 ? (next_state[14] ^ next_state[13]) : (next_state[6] ^ next_state[5]);
            next_state   = {next_state[13:0], next_word[i]};
        end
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
    logic [14:0] run;
    logic [5:0]  burst;
    logic        following;

    assign window = {word, history};
    always @* begin
        for (int i = 0; i < 32; i++)
            predicted[i] = prbs15 ? (window[i + 1] ^ window[i]) : (window[i + 9] ^ window[i + 8]);
        self_errors = word ^ predicted;

        run = reference;
        for (int i = 0; i < 32; i++) begin
            locked_errors[i] = word[i] ^ (prbs15 ? (run[14] ^ run[13]) : (run[6] ^ run[5]));
            run = {run[13:0], prbs15 ? (run[14] ^ run[13]) : (run[6] ^ run[5])};
        end

        burst = 6'd0;
        for (int i = 0; i < 32; i++) burst = burst + {5'd0, locked_errors[i]};

        // a burst of more than one slice's bits means the reference slipped, so lock again
        following = locked && burst <= 6'd8;
        errors = !valid ? 32'd0 : following ? locked_errors : self_errors;
        errors_valid = valid;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history      <= 15'd0;
            reference    <= 15'd0;
            locked       <= 1'b0;
            clean        <= 2'd0;
        end else begin
            if (valid) begin
                history <= word[31:17];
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
