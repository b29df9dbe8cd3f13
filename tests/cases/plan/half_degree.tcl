# Plan test case: a training temperature of 27.5 C
dict create \
    name half_degree \
    flavours {hd} \
    cells {hd {inv_4}} \
    extraction {corners {tt}} \
    training {supplies {0.6 1.8} temperatures {-40 27.5 125}} \
    heldout {corners {tt_025C_1v20}} \
    liberty {corners {tt_025C_1v80 tt_025C_1v20}}
