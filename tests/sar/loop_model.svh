// Tuning loop model
// Included inside a bench module, which drives cmp from window_voltage at each latch.

  // Loop model constants
  // Six 9.6 kohm units charge the replica, whose fixed part and unit follow sizing/ladder_banks.py.
  // Half a period in whole picoseconds, so that offsets from an edge land exactly
  localparam real HalfPeriod  = 20.833;
  localparam real Period      = 2.0 * HalfPeriod;
  localparam real Reference   = 0.80;
  localparam real Resistance  = 57.6e3;
  localparam real FixedCap    = 4.5625e-12;
  localparam real UnitCap     = 192.32e-15;
  localparam real Window      = 8.0 * Period * 1.0e-9;

  // Replica voltage at the end of the window
  function automatic real window_voltage(input real capacitance);
    return Reference * (1.0 - $exp(-Window / (Resistance * capacitance)));
  endfunction
