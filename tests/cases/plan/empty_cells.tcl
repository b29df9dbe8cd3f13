# Plan test case: hd has an empty cell list
dict create \
    name empty_cells \
    flavours {hd} \
    cells {hd {}} \
    extraction {corners {tt}} \
    training {supplies {0.6 1.8} temperatures {-40 50 125}} \
    heldout {corners {tt_025C_1v20}} \
    liberty {corners {tt_025C_1v80 tt_025C_1v20}}
