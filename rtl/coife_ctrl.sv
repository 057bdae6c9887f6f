`timescale 1ns / 1ps

module coife_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       csb,
    input  logic       sdi,
    output logic       sdo,
    output logic       rng,
    output logic       enable,
    output logic [6:0] tap0,
    output logic [6:0] tap1,
    output logic [6:0] tap2,
    output logic [2:0] bank,
    output logic [4:0] trim
);

    localparam logic [6:0] ADDR_CTRL     = 7'd0;
    localparam logic [6:0] ADDR_TAP0     = 7'd1;
    localparam logic [6:0] ADDR_TAP1     = 7'd2;
    localparam logic [6:0] ADDR_TAP2     = 7'd3;
    localparam logic [6:0] ADDR_TAP1_200 = 7'd4;
    localparam logic [6:0] ADDR_BANK     = 7'd5;
    localparam logic [6:0] ADDR_TRIM800  = 7'd6;
    localparam logic [6:0] ADDR_TRIM200  = 7'd7;

    logic       rng_reg;
    logic       enable_reg;
    logic [6:0] tap0_reg;
    logic [6:0] tap1_reg;
    logic [6:0] tap2_reg;
    logic [6:0] tap1_200_reg;
    logic [2:0] bank_reg;
    logic [4:0] trim800_reg;
    logic [4:0] trim200_reg;

    // frame state
    logic       frame_rst_n;
    logic [4:0] count;
    logic [7:0] header;
    logic [6:0] address;
    logic [6:0] data;
    logic       write;
    logic [7:0] write_data;
    logic [7:0] read_data;

    // csb high holds the frame in reset, so a frame cut short never reaches the write at bit 16
    assign frame_rst_n = rst_n & ~csb;
    assign address     = header[6:0];

    // the count stops at 16, and clocks after it are ignored
    always_ff @(posedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            count  <= '0;
            header <= '0;
            data   <= '0;
        end else if (!count[4]) begin
            count <= count + 5'd1;
            if (!count[3])
                header <= {header[6:0], sdi};
            else
                data <= {data[6:0], sdi};
        end
    end

    // register file
    assign write      = (count == 5'd15) && !header[7];
    assign write_data = {data, sdi};

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            rng_reg      <= 1'b1;
            enable_reg   <= 1'b1;
            tap0_reg     <= 7'd0;
            tap1_reg     <= 7'd32;
            tap2_reg     <= 7'd0;
            tap1_200_reg <= 7'd32;
            bank_reg     <= 3'd4;
            trim800_reg  <= 5'd16;
            trim200_reg  <= 5'd16;
        end else if (write) begin
            case (address)
                ADDR_CTRL:     {enable_reg, rng_reg} <= write_data[1:0];
                ADDR_TAP0:     tap0_reg     <= write_data[6:0];
                ADDR_TAP1:     tap1_reg     <= write_data[6:0];
                ADDR_TAP2:     tap2_reg     <= write_data[6:0];
                ADDR_TAP1_200: tap1_200_reg <= write_data[6:0];
                ADDR_BANK:     bank_reg     <= write_data[2:0];
                ADDR_TRIM800:  trim800_reg  <= write_data[4:0];
                ADDR_TRIM200:  trim200_reg  <= write_data[4:0];
                default: ;
            endcase
        end
    end

    // read back
    always_comb begin
        case (address)
            ADDR_CTRL:     read_data = {6'd0, enable_reg, rng_reg};
            ADDR_TAP0:     read_data = {1'b0, tap0_reg};
            ADDR_TAP1:     read_data = {1'b0, tap1_reg};
            ADDR_TAP2:     read_data = {1'b0, tap2_reg};
            ADDR_TAP1_200: read_data = {1'b0, tap1_200_reg};
            ADDR_BANK:     read_data = {5'd0, bank_reg};
            ADDR_TRIM800:  read_data = {3'd0, trim800_reg};
            ADDR_TRIM200:  read_data = {3'd0, trim200_reg};
            default:       read_data = 8'd0;
        endcase
    end

    // data bits leave on the falling edge after bit 8, so the master samples them on the next rising edge
    always_ff @(negedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n)
            sdo <= 1'b0;
        else if (header[7] && count[3] && !count[4])
            sdo <= read_data[~count[2:0]];
        else
            sdo <= 1'b0;
    end

    // codes to the analog block
    assign rng    = rng_reg;
    assign enable = enable_reg;
    assign tap0   = rng_reg ? tap0_reg : 7'd0;
    assign tap1   = rng_reg ? tap1_reg : tap1_200_reg;
    assign tap2   = rng_reg ? tap2_reg : 7'd0;
    assign bank   = bank_reg;
    assign trim   = rng_reg ? trim800_reg : trim200_reg;

endmodule
