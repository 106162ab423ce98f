"""Measurement benches on Magic-extracted netlists (ngspice) with jinja2 deck templates.

Pass criterion for a correct divider (used by every bench; for obt_div2 it reads as
"divide-by-2 is correct"): after settling, in every clock period (rising clock edge to
rising clock edge at the cell's CLK pin) the output crosses VDD/2 exactly as often as
the Verilog model changes in that period -- for a divide-by-2 exactly once per clock
period, no missing or extra toggles --, every output half between two crossings
reaches the specification's swing (function.swing_hi_vdd / swing_lo_vdd of spec/obtick.toml:
>= 0.9 VDD high, <= 0.1 VDD low), and the output sampled at
the end of each clock period equals the sequence of the cell's Verilog model run in
Icarus on the same clock edges (see criterion.py for the power-up alignment), and in
every clock period where the model holds, the output never moves away from its rail by
more than swing_lo_vdd (no glitch below the VDD/2 crossing either).

Control inputs (reset, enable, modulus, programming bits) can be driven by waveforms that
Icarus sees as well (role 'ctl', function.py); each change of one also ends a period, so
an asynchronous reset inside a clock period is compared too.
"""
