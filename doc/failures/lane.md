# Lane failures

## 1. Lossless line behind the POD driver

The lane's launch-phase pre-simulation first loaded the driver with ngspice's lossless T element. The time step collapsed at the first edge of the pad, and 40 ns of simulation had not finished after six minutes. The pre-simulation now uses a 20-section LC ladder of 50 ohm and 200 ps, which runs in under a minute.

## 2. Pad diodes at zero bias

With the kit's plain junction diodes in stelpa_pad, every transient stopped with "timestep too small" once a pad sat at VDDQ. The pad now uses the kit's ESD diode variants (see the references notes).

## 3. Channel sections of 6 ps

With the channel ladder cut into 6 ps sections (130 a line), one Newton iteration of the whole lane took 54 ms against 13.6 ms without the channel, while the channel alone took 2 ms. The coupled ladder filled the lane's sparse matrix. Sections of 20 ps keep the ladder's cutoff near 16 GHz and brought the lane back to 13.6 ms an iteration, with the channel bench's figures unchanged within 0.3 ps and 0.1 mV.

## 4. Time limit of the lane bench

A 240 ns lane at tt takes about 30 CPU minutes, not the 9 minutes that the plan estimated, and the first run was stopped by the bench's 30 minute limit before it wrote its waveforms. The bench now allows 90 minutes. The cost is set by about 2,300 transistors at 13.6 ms an iteration and roughly 130,000 iterations.
