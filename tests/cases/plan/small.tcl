# Plan test case: one cell, trained at two supplies, with one held-out and two written corners
dict create \
    name small \
    flavours {hd} \
    cells {hd {inv_4}} \
    extraction {corners {tt}} \
    training {supplies {0.6 1.8} temperatures {-40 50 125}} \
    heldout {corners {tt_025C_1v20}} \
    liberty {corners {tt_025C_1v80 tt_025C_1v20}}
