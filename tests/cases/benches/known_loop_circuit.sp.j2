* known loop: a transconductor set by the read level, a second stage, and the row load on the probe's far side
VINP inp 0 {{ cases[0].read }}
RINP inp 0 1meg
BFIRST first 0 I = {{ first_gain }}*v(inn)/v(inp)
RFIRST first 0 {{ first_resistance }}
CFIRST first 0 {{ first_capacitance }}
GSECOND 0 out first 0 {{ second_gm }}
ROUT out 0 {{ output_resistance }}
COUT out 0 {{ output_capacitance }}
RLOAD inn 0 {{ cases[0].resistance }}
CLOAD inn 0 {{ cases[0].capacitance }}
