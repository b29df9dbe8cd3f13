# Plan test case: a written corner whose name does not parse
dict create \
    name bad_corner \
    flavours {hd} \
    cells {hd {inv_4}} \
    extraction {corners {tt}} \
    training {supplies {0.6 1.8} temperatures {-40 50 125}} \
    heldout {corners {tt_025C_1v20}} \
    liberty {corners {tt_025C_1v80 tt_abc}}
