// Valgap control logic

module valgap_control (
  input  logic EN,
  input  logic TRIM0,
  input  logic TRIM1,
  input  logic TRIM2,
  input  logic TRIM3,
  input  logic TRIM4,
  output logic PDB,
  output logic SW0,
  output logic SW1,
  output logic SW2,
  output logic SW3,
  output logic SW4
);

  // Enable, active high
  assign PDB = EN;

  // Trim switches, all open while disabled
  assign SW0 = EN & TRIM0;
  assign SW1 = EN & TRIM1;
  assign SW2 = EN & TRIM2;
  assign SW3 = EN & TRIM3;
  assign SW4 = EN & TRIM4;

endmodule
