# CPU time of the whole-filter benches through the package

The notch runs through the package model took 1062 s of analysis at tt and 400 MHz, 1025 s at slow_hot and 400 MHz and 1644 s at fast_hot and 450 MHz, against the 6.5 to 10 CPU minutes of the README's table. The package was suspected first, because its inductors and the die's moving ground could force shorter steps.

Two 50 ns runs of the notch deck at tt and 400 MHz (the first 50 ns of the bench, same options) settled this: without the package the run took 231 s, 25877 iterations and 6544 time points, and with the package and the decoupling 227 s, 25691 iterations and 6625 time points. The package therefore costs nothing measurable, and both runs advance at about 131 time points a nanosecond, as the full run does (40103 points in 300 ns). The gap to the README's table is not the package's. Its cause (the load of the shared machine, which ran three other jobs, or a change since the table's run) was not looked into, and the cost stays with the CPU budget's open item.
