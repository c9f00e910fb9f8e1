[[cell]]
name = "nfet_pair\n"
kind = "pair"
