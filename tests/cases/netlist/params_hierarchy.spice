* Parameters for the hierarchy test
.param ota_w_m1 = 129.35u ota_l_m1 = 0.13u ota_ng_m1 = 13
.param ota_w_bn1 = 5.18u ota_l_bn1 = 0.25u ota_ng_bn1 = 1
.param ota_w_cc = 4u ota_l_cc = 9.815u
