# Wake-up runs taking half an hour

The whole unit's wake-up deck needed about 4.3 min of CPU for the first 60 ns at tt, so a 410 ns run took close to 30 min. The cost is per time point (about 43 ms with some 1,200 transistors, most of them kit cells and BSIM4 devices), not the number of points, since the clock edges set the step. Raising the maximum step to 50 or 100 ps changed nothing. The transient decks of the whole unit now use KLU, which took the 60 ns run from 259 s to 161 s.
