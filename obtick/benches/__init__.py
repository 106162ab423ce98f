"""Measurement benches on Magic-extracted netlists (ngspice) with jinja2 deck templates.

Pass criterion for a correct divider (used by every bench; for obt_div2 it reads as
"divide-by-2 is correct"): after settling, in every clock period (rising clock edge to
rising clock edge at the cell's CLK pin) the output crosses VDD/2 exactly as often as
the Verilog model changes in that period -- for a divide-by-2 exactly once per clock
period, no missing or extra toggles --, every output half between two crossings
reaches >= 0.9 VDD (high half) or <= 0.1 VDD (low half), and the output sampled at
the end of each clock period equals the sequence of the cell's Verilog model run in
Icarus on the same clock edges (see criterion.py for the power-up alignment).
"""
