`timescale 1ns/1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lo_div,
    output logic [3:0] word,
    output logic       done,
    output logic       enable
);

    localparam int StartupCycles = 8;
    localparam int SettleCycles = 2;
    localparam int WindowCycles = 20;
    localparam int DrainCycles = 4;
    localparam int CompareCycle = SettleCycles + WindowCycles + DrainCycles;
    localparam int Threshold = 58;

    // Seven bits hold 127 LO/8 edges in the 1.25 us window, an LO of 812.8 MHz, far above
    // the ring's range in the frequency plan. Six bits would wrap from 409.6 MHz, inside it.
    // The count also saturates, so an even faster LO still passes.
    localparam int CountWidth = 7;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // window control, clk domain
    logic                  window_enable;
    logic                  counter_clear;
    logic [CountWidth-1:0] count;

    // LO/8 domain
    // Its reset is released while enable is still low and the prescaler holds lo_div low,
    // so the release needs no synchroniser of its own.
    logic [1:0] enable_sync;
    logic [1:0] clear_sync;

    always_ff @(posedge lo_div or negedge reset_n)
        if (!reset_n) begin
            enable_sync <= '0;
            clear_sync  <= '0;
        end else begin
            enable_sync <= {enable_sync[0], window_enable};
            clear_sync  <= {clear_sync[0], counter_clear};
        end

    always_ff @(posedge lo_div or negedge reset_n)
        if (!reset_n)                         count <= '0;
        else if (clear_sync[1])               count <= '0;
        else if (enable_sync[1] && !(&count)) count <= count + 1'b1;

    // successive approximation
    logic       starting;
    logic [2:0] startup_count;
    logic [4:0] cycle;
    logic [3:0] trial;
    logic       pass;
    logic [3:0] kept;

    // The count is read across domains without a synchroniser. It has been still for the
    // whole drain when it is compared, so it is quasi-static there.
    assign pass = count >= CountWidth'(Threshold);
    assign kept = pass ? word : word & ~trial;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            starting      <= 1'b1;
            startup_count <= '0;
            cycle         <= '0;
            trial         <= 4'b1000;
            word          <= '0;
            done          <= 1'b0;
            window_enable <= 1'b0;
            counter_clear <= 1'b0;
            enable        <= 1'b0;
        end else if (starting) begin
            enable        <= 1'b1;
            startup_count <= startup_count + 1'b1;
            if (startup_count == 3'(StartupCycles - 1)) begin
                starting      <= 1'b0;
                word          <= trial;
                counter_clear <= 1'b1;
            end
        end else if (!done) begin
            cycle <= cycle + 1'b1;

            // The clear is held until the window opens, so a slow LO/8 still samples it.
            if (cycle == 5'(SettleCycles - 1)) begin
                window_enable <= 1'b1;
                counter_clear <= 1'b0;
            end
            if (cycle == 5'(SettleCycles + WindowCycles - 1))
                window_enable <= 1'b0;

            if (cycle == 5'(CompareCycle)) begin
                cycle <= '0;
                if (trial[0]) begin
                    word   <= kept;
                    done   <= 1'b1;
                    enable <= 1'b0;
                end else begin
                    trial         <= trial >> 1;
                    word          <= kept | (trial >> 1);
                    counter_clear <= 1'b1;
                end
            end
        end

endmodule
