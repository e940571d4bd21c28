// Pump current trim from the band search result, with a register override.
module trim (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [3:0]        band,
  input  logic signed [10:0] error,
  input  logic              override_en,
  input  logic [2:0]        override_code,
  output logic [2:0]        code
);

  logic signed [4:0] index;
  logic [2:0]        table_code;
  logic [2:0]        loaded;

  // Errors beyond the table's span take its end entries.
  always_comb
    if (error < -11'sd16)
      index = -5'sd16;
    else if (error > 11'sd15)
      index = 5'sd15;
    else
      index = 5'(error);

  trim_table lookup (.band(band), .error(index), .code(table_code));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      loaded <= 3'd4;
    else if (load)
      loaded <= table_code;

  assign code = override_en ? override_code : loaded;

endmodule
