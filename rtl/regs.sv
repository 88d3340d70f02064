module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        restart,
    output logic        clear,
    output logic        prbs31,
    output logic        off_falling,
    output logic        off_override,
    output logic        thr_override,
    output logic        pi_override,
    output logic [5:0]  off_value,
    output logic [5:0]  thr_value,
    output logic [5:0]  pi_value,
    output logic [5:0]  thr_start,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [15:0] cal_timeout,
    output logic [15:0] search_timeout,
    input  logic [2:0]  state,
    input  logic        failed,
    input  logic [2:0]  failed_step,
    input  logic        lost,
    input  logic        in_step,
    input  logic [5:0]  off_code,
    input  logic [5:0]  thr_code,
    input  logic [5:0]  pi_binary,
    input  logic [5:0]  window_lower,
    input  logic [5:0]  window_upper,
    input  logic [15:0] error_count,
    input  logic [15:0] freq
);

`include "cdr_gains.svh"

  localparam logic [5:0] CONTROL = 6'h00;
  localparam logic [5:0] OFF = 6'h01;
  localparam logic [5:0] THR = 6'h02;
  localparam logic [5:0] PI = 6'h03;
  localparam logic [5:0] THR_START = 6'h04;
  localparam logic [5:0] KP = 6'h05;
  localparam logic [5:0] KI = 6'h06;
  localparam logic [5:0] CAL_TIMEOUT = 6'h07;
  localparam logic [5:0] SEARCH_TIMEOUT = 6'h08;
  localparam logic [5:0] STATUS = 6'h10;
  localparam logic [5:0] CODES = 6'h11;
  localparam logic [5:0] PI_NOW = 6'h12;
  localparam logic [5:0] WINDOW = 6'h13;
  localparam logic [5:0] ERRORS = 6'h14;
  localparam logic [5:0] FREQ = 6'h15;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart        <= 1'b0;
      clear          <= 1'b0;
      prbs31         <= 1'b0;
      off_falling    <= 1'b0;
      off_override   <= 1'b0;
      thr_override   <= 1'b0;
      pi_override    <= 1'b0;
      off_value      <= 6'd32;
      thr_value      <= 6'd0;
      pi_value       <= 6'd0;
      thr_start      <= 6'd16;
      kp             <= 8'(KP_RESET);
      ki             <= 8'(KI_RESET);
      cal_timeout    <= 16'd512;
      search_timeout <= 16'd12288;
    end else begin
      restart <= 1'b0;
      clear   <= 1'b0;
      if (we) begin
        case (addr)
          CONTROL: begin
            restart      <= wdata[0];
            clear        <= wdata[1];
            prbs31       <= wdata[2];
            off_falling  <= wdata[3];
            off_override <= wdata[4];
            thr_override <= wdata[5];
            pi_override  <= wdata[6];
          end
          OFF:            off_value      <= wdata[5:0];
          THR:            thr_value      <= wdata[5:0];
          PI:             pi_value       <= wdata[5:0];
          THR_START:      thr_start      <= wdata[5:0];
          KP:             kp             <= wdata[7:0];
          KI:             ki             <= wdata[7:0];
          CAL_TIMEOUT:    cal_timeout    <= wdata;
          SEARCH_TIMEOUT: search_timeout <= wdata;
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      CONTROL:        rdata = {9'd0, pi_override, thr_override, off_override, off_falling, prbs31, 2'd0};
      OFF:            rdata = {10'd0, off_value};
      THR:            rdata = {10'd0, thr_value};
      PI:             rdata = {10'd0, pi_value};
      THR_START:      rdata = {10'd0, thr_start};
      KP:             rdata = {8'd0, kp};
      KI:             rdata = {8'd0, ki};
      CAL_TIMEOUT:    rdata = cal_timeout;
      SEARCH_TIMEOUT: rdata = search_timeout;
      STATUS:         rdata = {6'd0, in_step, lost, 1'b0, failed_step, failed, state};
      CODES:          rdata = {4'd0, thr_code, off_code};
      PI_NOW:         rdata = {10'd0, pi_binary};
      WINDOW:         rdata = {4'd0, window_upper, window_lower};
      ERRORS:         rdata = error_count;
      FREQ:           rdata = freq;
      default:        rdata = '0;
    endcase
  end

endmodule
