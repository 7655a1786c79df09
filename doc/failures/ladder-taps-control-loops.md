# Ladder tap bench loops reading the wrong variable

The ladder_taps control block sets the codes of each case with loops over the segments and bits, and keeps the codes, the unit steps and the worst figures in ngspice variables. The first version of the loop compared every P ladder step with the N ladder unit, so at ss_cold it reported a code error of 3.18 % where the old bench, written out line by line, gave 4.17 %.

ngspice expands a variable inside a list index by the longest name it knows. `$units[$ladder_index]` was read as the loop variable `ladder` followed by the text `_index`, so the index stayed at 1. A name followed directly by a minus sign has the same problem, since `$dv_p-12.5` is read as one name. The loop index is now called `position`, no variable name starts with the name of another, and every expression puts spaces around a variable. With the old cells the bench now gives exactly the old figures at tt and ss_cold (12.6502 mV, 2.6242 % and 0.5179 mV at tt).

Values moved between plots through `set name = "$&vector"` keep only six significant digits. The bench therefore carries steps and errors between cases, never absolute tap voltages.

The bench leaves out the gate fast settle and the mixer. With fast_settle low neither carries DC current from the taps or the slice outputs, and the tap voltages agree with the full front to a few nV at ss_cold. Without them each operating point solves without the gmin stepping that the mixer caused, and a run takes 17 to 23 s instead of 30 to 61 s. Most of what remains is the ladder amplifiers, whose level shift alone costs some 400 Newton iterations for each operating point.
