`timescale 1ns/1ps

module regs
  import spalatch_pkg::*;
#(
  parameter logic [5:0] SETTLE_DEFAULT = 6'd6
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             write,
  input  logic [5:0]       address,
  input  logic [15:0]      write_data,
  output logic [15:0]      read_data,
  output mode_t            mode,
  output logic [LANES-1:0] lane_enable,
  output logic             check,
  output logic [5:0]       settle_cycles,
  input  logic             busy,
  input  logic             running,
  input  logic [15:0]      status,
  input  logic [LANES-1:0] fail_full,
  input  logic [LANES-1:0] fail_half,
  input  logic [LANES-1:0] aligned,
  input  logic [7:0]       deskew,
  input  logic [15:0]      trainings,
  input  logic [15:0]      slip_low,
  input  logic [15:0]      slip_high,
  input  logic [15:0]      reason_full,
  input  logic [15:0]      reason_half,
  input  logic [15:0]      offset [LANES],
  input  logic [15:0]      errors [LANES]
);

  logic refused;
  logic accepted;

  // writes with a reserved value, to a read-only address, or while training is under way
  always_comb
    case (address)
      REG_MODE: accepted = !busy && write_data[15:2] == '0 && write_data[1:0] != 2'd3;
      // a lane switch closing on a running bias would dip it for every other lane
      REG_LANE_ENABLE: accepted = !busy && write_data[15:LANES] == '0 && !(running && |(write_data[LANES-1:0] & ~lane_enable));
      REG_CONFIG: accepted = !busy && write_data[15:1] == '0;
      REG_SETTLE: accepted = !busy && write_data[15:6] == '0 && write_data[5:0] != '0;
      REG_CLEAR: accepted = 1'b1;
      default: accepted = 1'b0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= MODE_IDLE;
      lane_enable <= '1;
      check <= 1'b0;
      settle_cycles <= SETTLE_DEFAULT;
      refused <= 1'b0;
    end else if (write) begin
      if (!accepted) refused <= 1'b1;
      else case (address)
        REG_MODE: mode <= mode_t'(write_data[1:0]);
        REG_LANE_ENABLE: lane_enable <= write_data[LANES-1:0];
        REG_CONFIG: check <= write_data[0];
        REG_SETTLE: settle_cycles <= write_data[5:0];
        default: if (write_data[0]) refused <= 1'b0;
      endcase
    end

  always_comb begin
    read_data = '0;
    case (address)
      REG_MODE: read_data[1:0] = mode;
      REG_LANE_ENABLE: read_data[LANES-1:0] = lane_enable;
      REG_CONFIG: read_data[0] = check;
      REG_SETTLE: read_data[5:0] = settle_cycles;
      REG_STATUS: read_data = status | {12'b0, refused, 3'b0};
      REG_FAIL_FULL: read_data[LANES-1:0] = fail_full;
      REG_FAIL_HALF: read_data[LANES-1:0] = fail_half;
      REG_ALIGNED: read_data[LANES-1:0] = aligned;
      REG_DESKEW: read_data[7:0] = deskew;
      REG_TRAININGS: read_data = trainings;
      REG_SLIP_LOW: read_data = slip_low;
      REG_SLIP_HIGH: read_data = slip_high;
      REG_REASON_FULL: read_data = reason_full;
      REG_REASON_HALF: read_data = reason_half;
      default:
        if (address[5:3] == REG_OFFSET[5:3]) read_data = offset[address[2:0]];
        else if (address[5:3] == REG_ERRORS[5:3]) read_data = errors[address[2:0]];
    endcase
  end

endmodule
