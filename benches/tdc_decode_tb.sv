// TDC decoder on recorded words
`timescale 1ns/1ps

module tdc_decode_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  coarse;
    logic [19:0] fine;
    logic [15:0] norm;
    logic [63:0] widths;
    logic [15:0] theta;
    logic        bubble;
    logic        saturated;

    string words_path;
    string decoded_path;
    string widths_text;
    int    words;
    int    decoded;
    int    fields;
    int    count;
    logic [15:0] norm_word;

    ebering_tdc_decode dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .coarse    (coarse),
        .fine      (fine),
        .norm      (norm),
        .widths    (widths),
        .theta     (theta),
        .bubble    (bubble),
        .saturated (saturated)
    );

    always #10 clk = ~clk;

    // Accept exactly 16 hex digits
    function automatic bit hex_digits(input string text);
        if (text.len() != 16)
            return 1'b0;
        for (int i = 0; i < 16; i++)
            if (!((text[i] >= "0" && text[i] <= "9") || (text[i] >= "a" && text[i] <= "f")
                  || (text[i] >= "A" && text[i] <= "F")))
                return 1'b0;
        return 1'b1;
    endfunction

    // Let the decoder refresh every interval start after a new table or NORM
    task automatic settle();
        repeat (9) @(posedge clk);
        #1;
    endtask

    initial begin
        if (!$value$plusargs("words=%s", words_path) || !$value$plusargs("decoded=%s", decoded_path)) begin
            $display("tdc_decode_tb: +words= and +decoded= are required");
            $fatal(1);
        end

        // Load the interval table, the reset table of equal widths unless given
        // +widths=HEX gives 16 hex digits, interval k in bits 8k+7:8k (interval 7 first), Q5.3 fine steps.
        // It may be left out for the reset table of eight widths of 71 (8.875 steps).
        widths = {8{8'd71}};
        if ($value$plusargs("widths=%s", widths_text)) begin
            if (!hex_digits(widths_text) || $sscanf(widths_text, "%h", widths) != 1) begin
                $display("tdc_decode_tb: +widths=%s is not 16 hex digits", widths_text);
                $fatal(1);
            end
        end
        for (int k = 0; k < 8; k++)
            if (widths[8 * k +: 8] == 8'd0) begin
                $display("tdc_decode_tb: interval %0d has zero width", k);
                $fatal(1);
            end
        $display("tdc_decode_tb: interval widths %0d %0d %0d %0d %0d %0d %0d %0d (1/8 step)",
                 widths[7:0], widths[15:8], widths[23:16], widths[31:24],
                 widths[39:32], widths[47:40], widths[55:48], widths[63:56]);

        words = $fopen(words_path, "r");
        decoded = $fopen(decoded_path, "w");
        if (words == 0 || decoded == 0) begin
            $display("tdc_decode_tb: cannot open %s or %s", words_path, decoded_path);
            $fatal(1);
        end

        // Reset the decoder
        norm   = 16'd7340;
        coarse = 4'd0;
        fine   = 20'd0;
        rst_n  = 1'b0;
        #5 rst_n = 1'b1;
        settle();

        // Decode one word a line: coarse, fine and NORM in hex
        count = 0;
        while (!$feof(words)) begin
            fields = $fscanf(words, "%h %h %h\n", coarse, fine, norm_word);
            if (fields != 3) begin
                if (!$feof(words)) begin
                    $display("tdc_decode_tb: line %0d is not three hex words", count + 1);
                    $fatal(1);
                end
            end else begin
                if (norm_word != norm) begin
                    norm = norm_word;
                    settle();
                end
                #1;
                $fdisplay(decoded, "%0d %0d %0d", theta, bubble, saturated);
                count++;
            end
        end
        $fclose(words);
        $fclose(decoded);
        $display("tdc_decode_tb: %0d words decoded", count);
        $finish;
    end

endmodule
