# Feedback capacitor landing shorted to the array tracks

In the first LVS run of int1_pair, x1bp was joined to eight nets of path A's array (sample, cross input and cross DAC plates of both sides). The bottom plates of the array's units connect to metal-4 tracks that run the length of each row and out to the buses beyond the OTA pins, so they pass under the feedback capacitors beside the array. The via from Cf1's bottom plate down to its metal-4 landing sat at the height of one of those tracks.

Both landings of each feedback capacitor are now placed at heights that fall between the rows' metal-4 tracks (the lower capacitors 5.2 um above the array's first row, the upper ones seven array pitches higher), and LVS matched.
