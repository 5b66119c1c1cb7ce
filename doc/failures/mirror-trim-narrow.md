# Mirror trim bits and narrow width

The 0.13 and 0.25 unit trim bits were drawn as single 2.6 and 5 um fingers. At L = 0.5 um such narrow pfet_01v8 fingers carry 30 to 150% more current than their width share, and more at low current, so the trim steps reached 2.9% and the ratio moved 1.1% over a decade at ff_hot. The two smallest bits now swap a 12.72 or 15.2 um device for a 10 um partner, so the net step is a difference of two wide devices. The 0.51 unit bit was narrowed to 9.4 um for its remaining 5% gain. The largest trim step is now 1.68% at every corner.
