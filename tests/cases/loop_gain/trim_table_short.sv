// Trim table cut down to three error rows, which read_module must refuse.
module trim_table (
  input  logic [3:0]        band,
  input  logic signed [4:0] error, // count error of the chosen band
  output logic [2:0]        code
);

  always_comb
    case (error)
      -5'sd16: code = 3'd7;
      -5'sd15: code = 3'd7;
      5'sd0:
        case (band)
          4'd3: code = 3'd6;
          default: code = 3'd4;
        endcase
      default: code = 3'd4;
    endcase

endmodule
