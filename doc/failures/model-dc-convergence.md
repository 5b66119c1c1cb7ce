# Block decks spent their time in gmin stepping

Newton's iteration from the previous solution failed at every dc point of the whole circuit, even at a 1 uV step of the reference, so every point fell back to gmin stepping. Sparse 1.3 finished a point only by true gmin stepping, in about 1.2 s, and KLU by dynamic gmin stepping in about 0.45 s, so the first model run took 108 CPU-seconds at tt against a budget of about 60. With noopiter the Newton attempt that always fails is skipped, which brings a point to 0.15 to 0.4 s. .noise does not run under KLU, so the decks switch to Sparse for their few noise runs.
