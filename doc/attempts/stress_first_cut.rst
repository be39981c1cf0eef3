Device voltages, first attempt: the first cut
=============================================

Run: the review's run of the first cut at ff_hot with the rail at 3.6 V, schematic, every MOS's largest
gate-source and drain-source voltage read from the waveforms (design review, DR12).

84 of the 173 MOS saw more than 3.3 V between gate and source, and the legs saw 4.31 V drain-source, as OUTP and
OUTN rang past the rail after each edge. 87 devices were shorter than the kit's rated lengths.
