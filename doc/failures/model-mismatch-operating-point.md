# Mismatch copies in one operating point

The model bench first put 40 mismatch copies of the bias block, both amplifiers, stage 2's network and the trim DAC into one deck, each copy biased by its own bias block. Its operating point needed dynamic gmin stepping down to 1e-15 S over the whole matrix and took about 3 minutes, and the seven DAC states took 23 minutes at tt_1v80_27c, against a budget of about 3 minutes for the whole bench. With 10 copies one operating point took 18 s, the same copies without their bias blocks 9.6 s, and each kind of block alone 0.2 to 1.9 s.

The copies are now one deck for each kind of block, the amplifiers and the DAC take the bias block's design currents from ideal sinks, and the DAC's seven states are one dc sweep of a state index, so that each state starts from the solution of the one before. The five decks take 30 s together and the whole bench about 75 s of CPU at one corner.
