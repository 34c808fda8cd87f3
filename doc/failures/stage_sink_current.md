# Sink currents short of the best Vc

**What failed.** The reference currents planned per gate (about 4, 7.5 and 19 nA at slow_cold, typical and fast_hot) put the 6 um stage 20 to 50 mV below the best Vc in the stage study. With ideal sinks 7.5 nA gave 0.305 / 0.319 V at typical and 19 nA gave 0.186 / 0.200 V at fast_hot (shunt / series, -14 dBm).

**Cause.** The plan read its figures from the compensation study, where 10 nA already left typical at 0.33 V and fast_hot needed 25 nA for 0.21 V, both below their best values. Vc moves only 35 to 45 mV per e-fold of current, so the last 20 to 25 mV cost a factor of about two. At the chain's 0.38 V RFIN swing the shunt gate also lands 12 to 15 mV below the series gate, because the shunt replica's source swings with a(k) against its well on d(k).

**Fix.** With the present minimum replica the reference must give about 10, 20 and 38 nA per gate. A replica of two minimum devices in series halves that to about 4.5, 9 and 18 nA for the same Vc.
