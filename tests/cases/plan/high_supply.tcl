# Plan test case: a training supply above the devices' sweeps
dict create \
    name high_supply \
    flavours {hd} \
    cells {hd {inv_4}} \
    extraction {corners {tt}} \
    training {supplies {0.6 2.5} temperatures {-40 50 125}} \
    heldout {corners {tt_025C_1v20}} \
    liberty {corners {tt_025C_1v80 tt_025C_1v20}}
