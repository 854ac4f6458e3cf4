# Start-up of two mismatch samples on the extracted cells

The start-up figure of mod_dc is the time after the supply ramp from which every OTA output common mode stays within 50 mV of VCM and the bias current within 10% of its final value, each sampled 1 ns before every phase edge. The startup row is judged at the four corners, where it read 1.2995, 1.6995, 0.8995 and 1.0995 us in the `.ci/run` of the merged extracted cells. The four mismatch samples of the same run print the figure too. Samples 2 and 4 read 1.0995 and 1.4995 us, but samples 1 and 3 never met the window: their int2 outputs kept a common mode up to 51.5 and 52.6 mV from VCM at the last hundred phase edges (x2b in sample 1, x2a and x2b in sample 3), while the bias current had settled within 0.5%. The first integrators stayed within 25 mV. In the schematic run of commit 69ef514 the four samples read 0.9995 to 1.6995 us.

int2 and ota2 are unchanged schematics, and the samples use the same seeds as before, but the netlist around them changed (the merged OTA and pair) and so did the tolerance (reltol 2e-4). Whether the samples drew other mismatch values for ota2 or the common mode moved for another reason was not traced, and the common-mode offset of ota2's switched-capacitor feedback was not measured apart. A common mode 50 mV from VCM is the size of the window itself, so whether the window or ota2's common-mode accuracy is to change is open.
