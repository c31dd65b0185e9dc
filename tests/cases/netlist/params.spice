* Parameters for the netlist tests
.param caps_w = 1.14u
.param caps_l_cf = 27.88u
.param caps_l_c0 = 27.88u
.param caps_l_c1 = 3.355u
.param caps_l_dummy_end = 1.64u
.param vcm = 0.6
.param cload = 0.5p
