// TDC decoder on recorded words
`timescale 1ns/1ps

module tdc_decode_tb;

    logic [3:0]  coarse;
    logic [19:0] fine;
    logic [15:0] norm;
    logic [15:0] theta;
    logic        bubble;
    logic        saturated;

    string words_path;
    string decoded_path;
    int    words;
    int    decoded;
    int    fields;
    int    count;

    ebering_tdc_decode dut (
        .coarse    (coarse),
        .fine      (fine),
        .norm      (norm),
        .theta     (theta),
        .bubble    (bubble),
        .saturated (saturated)
    );

    initial begin
        if (!$value$plusargs("words=%s", words_path) || !$value$plusargs("decoded=%s", decoded_path)) begin
            $display("tdc_decode_tb: +words= and +decoded= are required");
            $fatal(1);
        end
        words = $fopen(words_path, "r");
        decoded = $fopen(decoded_path, "w");
        if (words == 0 || decoded == 0) begin
            $display("tdc_decode_tb: cannot open %s or %s", words_path, decoded_path);
            $fatal(1);
        end

        // Decode one word a line: coarse, fine and NORM in hex
        count = 0;
        while (!$feof(words)) begin
            fields = $fscanf(words, "%h %h %h\n", coarse, fine, norm);
            if (fields != 3) begin
                if (!$feof(words)) begin
                    $display("tdc_decode_tb: line %0d is not three hex words", count + 1);
                    $fatal(1);
                end
            end else begin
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
