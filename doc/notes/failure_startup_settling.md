# Failure: start-up settling taken from the wrong vector

## 1 What was seen

The startup bench reported 18.3 us at tt and 24.3 us at slow_cold, and each run left a file named 0.006 in its run folder. With the bias current held off for 1 ms it reported 476 us, which is before the bias arrives.

## 2 Cause and fix

In ngspice's control language a `>` on a `let` line redirects the output, so `let outside = error > 0.006` set outside to the error itself and wrote a file. The settling time was then the time at which time × error peaked. The comparison is now written with `gt`. With only this change the first deck gives 121.8 us at tt and 207.7 us at slow_cold. The present deck, which ramps the supply, the bridge excitation and the bias current together, gives 132.8 us at tt and 252.9 us at slow_cold (`signoff sim signoff/eladda.toml startup --corner CORNER`).
