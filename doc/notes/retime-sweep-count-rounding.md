# Retime sweep counted errors that were not there

The sweep deck (`benches/retime_tdc.sp`) reported count_errors = 1 at typ in its first complete run and 2 at fast in the run after it (`python3 -m clockgen.deck benches/retime_tdc.sp --corner fast`, schematic, FREF high for 1.75 CKV periods). The fast run printed the failing steps as "count 59 against 59" and "count 62 against 62", and every count of both runs followed the expected +3 and +4 sequence. The count itself was right.

The expected count was 11 plus the number of CKV rising edges since RUN rose, and the deck took that number as the mean of an edge vector times its length. In floating point that product misses the integer by one unit in the last place in about one case in seven (60 of 408 in a short ngspice check), and the exact comparison then failed. The typ run's single error was of the same kind, although that version of the deck did not print which step it came from.

Every number of edges, index and edge total in the deck is now rounded to the nearest integer before it is used. With that the typ and fast runs give count_errors = 0 (see "Retime").
