`timescale 1ns / 1ps

module ctrl_bench;

    localparam real HALF_PERIOD = 10.0;
    localparam int RANDOM_FRAMES = 4000;

    logic       rst_n;
    logic       sclk;
    logic       csb;
    logic       sdi;
    logic       sdo;
    logic       rng;
    logic       enable;
    logic [6:0] tap0;
    logic [6:0] tap1;
    logic [6:0] tap2;
    logic [2:0] bank;
    logic [4:0] trim;

    coife_ctrl dut (
        .rst_n(rst_n),
        .sclk(sclk),
        .csb(csb),
        .sdi(sdi),
        .sdo(sdo),
        .rng(rng),
        .enable(enable),
        .tap0(tap0),
        .tap1(tap1),
        .tap2(tap2),
        .bank(bank),
        .trim(trim)
    );

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int seed = 32'h00c0_1fe5;

    // reference model
    logic [7:0] model [0:7];

    function automatic logic [7:0] field_mask(input int address);
        case (address)
            0:          return 8'h03;
            1, 2, 3, 4: return 8'h7f;
            5:          return 8'h07;
            6, 7:       return 8'h1f;
            default:    return 8'h00;
        endcase
    endfunction

    function automatic logic [7:0] reset_value(input int address);
        case (address)
            0:       return 8'h03;
            2, 4:    return 8'h20;
            5:       return 8'h04;
            6, 7:    return 8'h10;
            default: return 8'h00;
        endcase
    endfunction

    task automatic model_reset;
        for (int address = 0; address < 8; address++)
            model[address] = reset_value(address);
    endtask

    task automatic model_write(input logic [6:0] address, input logic [7:0] value);
        if (address < 8)
            model[address] = value & field_mask(address);
    endtask

    function automatic logic [7:0] model_read(input logic [6:0] address);
        return address < 8 ? model[address] : 8'h00;
    endfunction

    // outputs that the model expects, in port order
    function automatic logic [30:0] expected_outputs;
        logic high_range;
        logic [6:0] tap0_code;
        logic [6:0] tap1_code;
        logic [6:0] tap2_code;
        logic [4:0] trim_code;
        high_range = model[0][0];
        if (high_range) begin
            tap0_code = model[1][6:0];
            tap1_code = model[2][6:0];
            tap2_code = model[3][6:0];
            trim_code = model[6][4:0];
        end else begin
            tap0_code = 7'd0;
            tap1_code = model[4][6:0];
            tap2_code = 7'd0;
            trim_code = model[7][4:0];
        end
        return {high_range, model[0][1], tap0_code, tap1_code, tap2_code, model[5][2:0], trim_code};
    endfunction

    function automatic logic [30:0] actual_outputs;
        return {rng, enable, tap0, tap1, tap2, bank, trim};
    endfunction

    // checks
    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL %0t ns: %s", $time, message);
    endtask

    task automatic check_outputs(input string where);
        logic [30:0] expected;
        logic [30:0] actual;
        expected = expected_outputs();
        actual = actual_outputs();
        checks++;
        if (actual !== expected)
            fail($sformatf("%s: outputs %b, model %b", where, actual, expected));
    endtask

    task automatic check_sdo(input logic expected, input string where);
        checks++;
        if (sdo !== expected)
            fail($sformatf("%s: sdo %b, expected %b", where, sdo, expected));
    endtask

    task automatic count_unknown_outputs(input string where);
        logic [31:0] outputs;
        int count;
        outputs = {actual_outputs(), sdo};
        count = 0;
        for (int i = 0; i < 32; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        if (count > 0)
            $display("UNKNOWN %0t ns: %s: %0d output bits are x or z (%b)", $time, where, count, outputs);
        unknown_outputs += count;
    endtask

    // rst_n is asserted and the outputs checked at once, because the reset is asynchronous
    task automatic assert_reset(input string where);
        rst_n = 1'b0;
        #1;
        model_reset();
        count_unknown_outputs(where);
        check_outputs(where);
        check_sdo(1'b0, where);
    endtask

    // serial master, mode 0
    // reset_bit is the bit at which rst_n is asserted, or -1 for none
    task automatic frame(input logic read, input logic [6:0] address, input logic [7:0] value, input int bits,
                         input int reset_bit, input logic reset_high, output logic [7:0] read_back);
        logic [15:0] word;
        logic [15:0] trailing;
        logic sampled;
        string where;
        word = {read, address, value};
        trailing = {1'b0, address ^ 7'd1, ~value};
        read_back = 8'hxx;
        where = $sformatf("%0s %0d bits at 0x%02h, 0x%02h", read ? "read" : "write", bits, address, value);

        csb = 1'b0;
        for (int bit_index = 0; bit_index < bits; bit_index++) begin
            sdi = bit_index < 16 ? word[15 - bit_index] : trailing[15 - bit_index % 16];
            if (bit_index == reset_bit && !reset_high) begin
                #(HALF_PERIOD / 2);
                assert_reset({where, ", reset with sclk low"});
                break;
            end

            #(HALF_PERIOD - 1);
            sampled = sdo;
            #1 sclk = 1'b1;
            #1;
            checks++;
            if (sdo !== sampled)
                fail($sformatf("%s: sdo moved on the rising edge of bit %0d", where, bit_index));
            if (bit_index >= 8 && bit_index < 16) begin
                read_back[15 - bit_index] = sampled;
                if (!read)
                    check_sdo(1'b0, {where, ", data bit of a write"});
            end else begin
                check_sdo(1'b0, {where, ", outside the data bits"});
            end

            if (bit_index == 15 && !read)
                model_write(address, value);
            check_outputs($sformatf("%s, after rising edge %0d", where, bit_index + 1));

            if (bit_index == reset_bit && reset_high) begin
                assert_reset({where, ", reset with sclk high"});
                #(HALF_PERIOD / 2) sclk = 1'b0;
                break;
            end

            #(HALF_PERIOD - 1) sclk = 1'b0;
        end

        #(HALF_PERIOD) csb = 1'b1;
        sdi = 1'b0;
        #1;
        check_sdo(1'b0, {where, ", csb high"});
        check_outputs({where, ", csb high"});
        if (reset_bit >= 0)
            rst_n = 1'b1;
        #(HALF_PERIOD);
    endtask

    task automatic write_register(input logic [6:0] address, input logic [7:0] value);
        logic [7:0] ignored;
        frame(1'b0, address, value, 16, -1, 1'b0, ignored);
    endtask

    task automatic check_register(input logic [6:0] address);
        logic [7:0] value;
        frame(1'b1, address, 8'h00, 16, -1, 1'b0, value);
        checks++;
        if (value !== model_read(address))
            fail($sformatf("read 0x%02h gave 0x%02h, model 0x%02h", address, value, model_read(address)));
    endtask

    task automatic check_every_register;
        for (int address = 0; address < 8; address++)
            check_register(7'(address));
    endtask

    // tests
    task automatic test_reset;
        rst_n = 1'b0;
        csb = 1'b1;
        sclk = 1'b0;
        sdi = 1'b0;
        #5;
        model_reset();
        count_unknown_outputs("power-up reset");
        check_outputs("power-up reset");
        check_sdo(1'b0, "power-up reset");
        #5 rst_n = 1'b1;
        #(HALF_PERIOD);
        check_outputs("after reset release");
        check_every_register();
    endtask

    task automatic test_every_register;
        logic [7:0] patterns [4] = '{8'hff, 8'h00, 8'ha5, 8'h5a};
        for (int address = 0; address < 8; address++)
            foreach (patterns[i]) begin
                write_register(7'(address), patterns[i]);
                check_register(7'(address));
            end
        for (int address = 0; address < 8; address++)
            write_register(7'(address), 8'(8'h11 * (address + 3)));
        check_every_register();
    endtask

    task automatic test_unmapped_addresses;
        logic [6:0] addresses [6] = '{7'd8, 7'd9, 7'd15, 7'd64, 7'd71, 7'd127};
        foreach (addresses[i]) begin
            write_register(addresses[i], 8'hff);
            check_register(addresses[i]);
        end
        check_every_register();
    endtask

    task automatic test_ranges;
        write_register(7'd1, 8'h25);
        write_register(7'd2, 8'h3f);
        write_register(7'd3, 8'h4a);
        write_register(7'd4, 8'h19);
        write_register(7'd5, 8'h02);
        write_register(7'd6, 8'h07);
        write_register(7'd7, 8'h1c);
        for (int value = 0; value < 4; value++) begin
            write_register(7'd0, 8'(value));
            check_every_register();
        end
        write_register(7'd0, 8'h01);
        write_register(7'd0, 8'hfe);
        write_register(7'd1, 8'h7f);
        write_register(7'd3, 8'h7f);
        write_register(7'd0, 8'hff);
        check_every_register();
    endtask

    task automatic test_short_frames;
        logic [7:0] ignored;
        for (int bits = 0; bits < 16; bits++)
            for (int address = 0; address < 8; address++) begin
                frame(1'b0, 7'(address), ~model_read(7'(address)), bits, -1, 1'b0, ignored);
                check_register(7'(address));
            end
        for (int bits = 9; bits < 16; bits++)
            frame(1'b1, 7'(bits % 8), 8'h00, bits, -1, 1'b0, ignored);
        check_every_register();
    endtask

    task automatic test_long_frames;
        logic [7:0] ignored;
        frame(1'b0, 7'd6, 8'h0b, 17, -1, 1'b0, ignored);
        frame(1'b0, 7'd2, 8'h45, 24, -1, 1'b0, ignored);
        frame(1'b1, 7'd2, 8'h00, 20, -1, 1'b0, ignored);
        for (int i = 0; i < 8; i++)
            frame(1'b0, 7'(i), 8'(8'h3c ^ i), 64, -1, 1'b0, ignored);
        check_every_register();
    endtask

    task automatic test_resets_in_frames;
        logic [7:0] ignored;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            for (int address = 0; address < 8; address++)
                write_register(7'(address), ~model_read(7'(address)));
            frame(1'b0, 7'(bit_index % 8), 8'h6c, 16, bit_index, 1'(bit_index % 2), ignored);
            check_every_register();
        end
        write_register(7'd0, 8'h00);
        frame(1'b1, 7'd4, 8'h00, 16, 11, 1'b1, ignored);
        check_every_register();
    endtask

    task automatic test_random;
        logic [7:0] value;
        logic read;
        logic [6:0] address;
        int bits;
        int reset_bit;
        for (int i = 0; i < RANDOM_FRAMES; i++) begin
            read = 1'($random(seed));
            address = ($random(seed) & 7) == 0 ? 7'($random(seed)) : 7'($random(seed) & 7);
            value = 8'($random(seed));
            bits = ($random(seed) & 15) == 0 ? ($random(seed) & 31) : 16;
            reset_bit = ($random(seed) & 63) == 0 ? ($random(seed) & 15) : -1;
            frame(read, address, value, bits, reset_bit, 1'($random(seed)), value);
            if (read && bits == 16 && reset_bit < 0) begin
                checks++;
                if (value !== model_read(address))
                    fail($sformatf("random read 0x%02h gave 0x%02h, model 0x%02h", address, value, model_read(address)));
            end
        end
        check_every_register();
    endtask

    initial begin
        test_reset();
        test_every_register();
        test_unmapped_addresses();
        test_ranges();
        test_short_frames();
        test_long_frames();
        test_resets_in_frames();
        test_random();
        $display("summary failures=%0d unknown_outputs=%0d checks=%0d", failures, unknown_outputs, checks);
        $finish;
    end

endmodule
