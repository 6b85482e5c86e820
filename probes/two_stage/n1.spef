*SPEF "IEEE 1481-1998"
*DESIGN "two_stage"
*DATE "not dated"
*VENDOR "udtwin probes/two_stage"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// Net n1 only: the lumped C1 = 0.15 pF at the driver and 1 ohm to u2/B, so that the net has a
// parasitic (ccs_ceff needs one) but no wire to speak of. u2/B's pin capacitance is not included
// here: OpenSTA adds it (read_spef without -pin_cap_included).
*D_NET n1 0.15
*CONN
*I u1:Y O
*I u2:B I
*CAP
1 u1:Y 0.15
*RES
1 u1:Y u2:B 0.001
*END
