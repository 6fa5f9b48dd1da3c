* Receive transducer, Butterworth-Van Dyke model: 2.5 kOhm at its 6 MHz series resonance, Q of 2
* noisy=0 makes Rs noiseless for the noise bench
.subckt transducer SRC IN VSS noisy=1
Rs SRC motion1 3.95k noisy={noisy}
Ls motion1 motion2 210u
Cs motion2 IN 3.35p
Cp IN VSS 8.2p
.ends transducer
