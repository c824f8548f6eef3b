# LNA layout latch-up spacing

The first drawn LNA failed DRC in `signoff run signoff/lna.toml` on two latch-up rules of Magic's deck. LU.3 flagged 56 points of the input pair's p-diffusion that lay 16 um from the n-tap ring, because the ring sat 3.5 um beyond the 25 um fingers on each side. LU.2 flagged the two middle units of the mirror load, whose 40 um tall n-diffusion lay more than 15 um from every side of their p-tap ring.

The pair's ring now runs 2 um from the finger ends, and a p-tap column on vss splits the mirror row between its two middle units. The column sits on the row's axis of symmetry, so the mirror stays common-centroid. The next run passed DRC.
