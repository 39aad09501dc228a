// Clock, output timing and checks shared by the timed domino testbenches.
  localparam real settle = 2.0;  // past every delay at the specify point
  localparam real early = 0.005; // how long before the evaluate delay Y must still be low

  reg clk = 1'b0;
  wire y;
  real evaluate;                 // CLK rise to Y rise, given as +evaluate=
  real start;
  real rose;
  real fell;
  integer errors = 0;

  always @(y)
    if (y === 1'b1)
      rose = $realtime;
    else if (y === 1'b0)
      fell = $realtime;

  task expect(input value, input [8*40-1:0] what);
    if (y !== value) begin
      $display("FAIL %0s: Y = %b at %0.3f ns, expected %b", what, y, $realtime, value);
      errors = errors + 1;
    end
  endtask

  task read_evaluate;
    if (!$value$plusargs("evaluate=%f", evaluate) || evaluate <= 2 * early) begin
      $display("FAIL no evaluate delay above %0.3f ns given", 2 * early);
      $finish;
    end
  endtask
