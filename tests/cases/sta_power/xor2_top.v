// One umc_xor2_1 between ports, for tests/test_sta_power.py (OpenSTA's power of one instance).
module sta_power_xor2 (input a, input b, output y);
  umc_xor2_1 u1 (.A(a), .B(b), .Y(y));
endmodule
