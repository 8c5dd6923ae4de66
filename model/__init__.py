"""Verilog-A model of micwake, its fits to the transistors and its recorded runs."""
