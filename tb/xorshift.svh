  // 32-bit xorshift, the benches' fixed-seed source
  function automatic int unsigned xorshift(input int unsigned value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction
