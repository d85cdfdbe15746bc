# Unknown-output check in Icarus

The first reset test of the sequencer bench reported unknown outputs at every reset although release and READY both printed as 0. Icarus 13 returns true for $isunknown of a concatenation such as {rel, ready} even when every bit is known. The bench now calls $isunknown on each output separately, and a mutant that resets rel to x is caught.
