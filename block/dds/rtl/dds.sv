module dds (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] fcw,
    output logic [7:0] triangle,
    output logic       msb
);

    logic       rst_sync_n;

    logic [8:0] fcw_in;
    logic [8:4] fcw_skew;
    logic       fcw_msb_skew;

    logic [3:0] acc_low;
    logic       carry_low;
    logic [3:0] acc_mid;
    logic       carry_mid;
    logic       acc_msb;

    logic [3:0] low_deskew_1;
    logic [3:0] low_deskew_2;
    logic [3:0] mid_deskew;
    logic [8:0] phase;

    dds_reset_sync reset_sync (
        .clk       (clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            fcw_in       <= '0;
            fcw_skew     <= '0;
            fcw_msb_skew <= 1'b0;
            acc_low      <= '0;
            carry_low    <= 1'b0;
            acc_mid      <= '0;
            carry_mid    <= 1'b0;
            acc_msb      <= 1'b0;
            low_deskew_1 <= '0;
            low_deskew_2 <= '0;
            mid_deskew   <= '0;
            triangle     <= '0;
            msb          <= 1'b0;
        end else begin
            fcw_in <= fcw;

            // accumulator segments, one clock apart
            {carry_low, acc_low} <= acc_low + fcw_in[3:0];
            fcw_skew             <= fcw_in[8:4];
            {carry_mid, acc_mid} <= acc_mid + fcw_skew[7:4] + carry_low;
            fcw_msb_skew         <= fcw_skew[8];
            acc_msb              <= acc_msb ^ fcw_msb_skew ^ carry_mid;

            // deskew
            low_deskew_1 <= acc_low;
            low_deskew_2 <= low_deskew_1;
            mid_deskew   <= acc_mid;

            // complementer; msb leaves with the sample it folded
            triangle <= phase[8] ? ~phase[7:0] : phase[7:0];
            msb      <= phase[8];
        end

    assign phase = {acc_msb, mid_deskew, low_deskew_2};

endmodule
