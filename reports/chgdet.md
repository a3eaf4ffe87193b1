# orslice_chgdet

Rebuilt and measured by `tests/run_cells.py` (part of `make test`).

| quantity | value |
|---|---|
| cell | orslice_chgdet, 11.040 x 5.440 um = 60.057 um2 |
| transistors (schematic) | 18 |
| clocked transistors | schematic: chgdet: 3 clocked of 18 transistors; extracted: orslice_chgdet: 3 clocked of 18 transistors |
| placement model | OR-Tools CP-SAT (deterministic effort), proven optimal: false; this build: replayed from its record, 0.4 s |
| objective: clock-net wire capacitance proxy | 13837725 (met1/met2 area x length x tech areacap) |
| clock spines | CLK@5.760 |
| extracted (with C), tt | PASS tt (1.80 V, 25 C): 49 edges outside the setup/hold window (18 pulse, 31 held); 0 window edges (0 with GCLK clean, no runt); 0 cycles differ from the Verilog models; CLK->GCLK rise 105-105 ps; CLK->GCLK fall 278-295 ps; C(CLK) detector 4.86 fF; worst GCLK in held cycles 20 mV; E held cycle 41.5 fJ; E pulsing cycle 257.1 fJ |
| extracted (with C), ss | PASS ss (1.60 V, 100 C): 49 edges outside the setup/hold window (18 pulse, 31 held); 0 window edges (0 with GCLK clean, no runt); 0 cycles differ from the Verilog models; CLK->GCLK rise 148-149 ps; CLK->GCLK fall 429-454 ps; C(CLK) detector 4.79 fF; worst GCLK in held cycles 26 mV; E held cycle 33.8 fJ; E pulsing cycle 201.5 fJ |
| extracted (with C), phase sweep tt | PASS tt (1.80 V, 25 C): 422 edges outside the setup/hold window (268 pulse, 154 held); 62 window edges (62 with GCLK clean, no runt); inside it the strict rule fails for D moves from -150 to +250 ps; CLK->GCLK rise 102-105 ps / 105-105 ps; CLK->GCLK fall 278-294 ps / 282-299 ps / 294-295 ps; C(CLK) detector 5.00 fF / 5.04 fF / 5.17 fF / 5.19 fF; worst GCLK in held cycles 18 mV / 20 mV; E held cycle 13.2 fJ / 14.0 fJ / 18.7 fJ / 20.1 fJ; E pulsing cycle 218.0 fJ / 226.3 fJ / 227.6 fJ / 227.7 fJ |
| extracted (with C), phase sweep ss | PASS ss (1.60 V, 100 C): 422 edges outside the setup/hold window (263 pulse, 159 held); 62 window edges (60 with GCLK clean, no runt); inside it the strict rule fails for D moves from -200 to +375 ps; CLK->GCLK rise 142-181 ps / 148-149 ps / 149-149 ps; CLK->GCLK fall 429-448 ps / 429-464 ps / 434-455 ps / 448-449 ps; C(CLK) detector 4.89 fF / 4.90 fF / 5.11 fF / 5.12 fF; worst GCLK in held cycles 23 mV / 26 mV; E held cycle 10.4 fJ / 15.6 fJ / 16.7 fJ / 9.8 fJ; E pulsing cycle 170.5 fJ / 178.3 fJ / 179.0 fJ / 179.4 fJ |
