# Quadrature sign of the far-string injection

With Iq injected into the cosine's far-end string and returned from the RAMPN net, the first DC sweep gave the cosine 90 degrees behind the sine instead of ahead of it (quadrature angle minus 90 degrees read 180 degrees). Raising the far end lowers the ladder difference V(CNEAR)-V(CFAR), so the cosine core is turned by -2.5 EB, and the collector assignment of the core (CP = CA even positions + CB odd positions) then gives -cos. The tap tree now sits in the cosine's near-end string, between the ladder and RAMPP, so the code raises CNEAR. The return sink IQRET is connected to CFAR instead of RAMPN: the sink lowers the far end by the same mechanism, so both halves add to the offset, Iq falls to about 28.6 uA, and the common-mode lift that the injection gave the cosine ladder (about 0.2 V) mostly cancels. The quadrature code now moves the angle from -4.04 to +3.86 degrees about 90 degrees in steps of 0.255 degree at 27 C.
