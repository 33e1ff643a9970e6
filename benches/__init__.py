"""ICHOR cell benches (ICHOR architecture, section 8): function.py (the schematic against the Verilog model) and
hold.py (the stored state against charge sharing and an injected charge, on extracted netlists). Both write
plain ngspice decks and run them through ichor.spice, the project's one ngspice runner."""
