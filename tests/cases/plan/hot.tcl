# Plan test case: a written corner at 150 C and a held-out corner at -55 C
dict create \
    name hot \
    flavours {hd} \
    cells {hd {inv_4}} \
    extraction {corners {tt}} \
    training {supplies {0.6 1.8} temperatures {-40 50 125}} \
    heldout {corners {tt_n55C_1v20}} \
    liberty {corners {tt_025C_1v80 tt_150C_0v80}}
