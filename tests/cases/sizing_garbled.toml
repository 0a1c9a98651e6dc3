[switch
nmos_w = 0.3
