# Notch bench refused its own run at fs = 100 MHz

The first clean-clone CI run after the settling change failed the rows at fs = 100 MHz: the notch post script stopped every 100 MHz run with "the run does not cover the feedthrough and settling windows". The feedthrough is read from 70 to 90 ns, exactly two periods of fs at 100 MHz, and the script demanded at least two periods with no allowance, so the rounding of the first saved sample put the span a hair short. The check now allows half a sample of rounding, and a measurement test at fs = 100 MHz with the bench's timing reads a known notch. Read again by the fixed script, the four 100 MHz runs of that CI run gave 22.8 to 25.5 dB of rejection, 1.66 to 2.15 dB of loss and S11 of -12.1 to -12.6 dB.
