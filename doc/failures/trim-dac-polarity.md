# Trim DAC acting against the search

The trim DAC was first drawn so that a higher code sourced more current into stage 2's summing node, on the assumption that this raises vout. The summing node is held at the input by the amplifier, so a current into it flows out through R2 and lowers vout by I R2. With the search clearing a bit whenever vout is above vmid, every decision would have moved the code the wrong way. The bit cells now steer their sources to the output while the bit is low and dump them while it is high, so a higher code sources less and raises vout, and the half-step cell sources Iu during the search, which lowers vout by half a step so that the search rounds.
