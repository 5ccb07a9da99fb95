* ladder fixture with the fixed ADC load
.include benches/include/ladder.sp

* ADC sampling capacitors, 2 pF a side
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u
