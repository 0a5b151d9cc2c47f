# Lane failures

## 1. Lossless line behind the POD driver

The lane's launch-phase pre-simulation first loaded the driver with ngspice's lossless T element. The time step collapsed at the first edge of the pad, and 40 ns of simulation had not finished after six minutes. The pre-simulation now uses a 20-section LC ladder of 50 ohm and 200 ps, which runs in under a minute.

## 2. Pad diodes at zero bias

With the kit's plain junction diodes in stelpa_pad, every transient stopped with "timestep too small" once a pad sat at VDDQ. The pad now uses the kit's ESD diode variants (see the references notes).

## 3. Channel sections of 6 ps

With the channel ladder cut into 6 ps sections (130 a line), one Newton iteration of the whole lane took 54 ms against 13.6 ms without the channel, while the channel alone took 2 ms. The coupled ladder filled the lane's sparse matrix. Sections of 20 ps keep the ladder's cutoff near 16 GHz and brought the lane back to 13.6 ms an iteration, with the channel bench's figures unchanged within 0.3 ps and 0.1 mV.

## 4. Time limit of the lane bench

A 240 ns lane takes more than 70 CPU minutes a corner, not the 9 minutes that the plan estimated, and the first run was stopped by the bench's 30 minute limit before it wrote its waveforms. The bench now allows 110 minutes. The cost is set by about 2,300 transistors at 13.6 ms a Newton iteration or more.

## 5. Every vector saved

Without a .save list ngspice kept every node of the lane, about 6 GB at 108 ns, and five lanes run side by side were stopped by the kernel's out-of-memory killer. The lane now saves only the vectors that it measures and stays near 2 GB.

## 6. Neighbour edge from a 1010 run

The lane first took the neighbours' edge from the driver's 1010 run, where the pad never settles and a dip after the pull-down lets go crosses the 80% level twice. It read a 365 ps fall against the driver bench's 198 ps. The pre-simulation now measures the edge on 4 ns runs between the settled levels, and the edge measurement pairs each far crossing with the latest near crossing before it (242 ps rise and 206 ps fall at tt).
