# Block benches after the port changes

The block benches in benches/blocks are run by hand and no row uses them, so they fell behind the cells. After the Q gain trim moved into qgain_trim and the strings gained the PHASE taps, three of them failed at tt. vi_dc stopped at its first print, because GA is now a port of vi_converter and the probe `v(xvi.ga)` names a net that no longer exists inside it. cascode_core and shaper_dc still instantiated quad_string and index_dac with the old port lists (no IP, IPMID or PHASE), and cascode_core probed the cosine tail sinks in vi_converter (xmmctca, xmmbtca, ztca), which are now in qgain_trim.

The benches now use the present ports. quad_string and index_dac are connected as luzquad_shaper connects them, with PHASE at its mid code of 32. vi_dc and cascode_core add qgain_trim at its mid code of 16, so TCA and TCB carry the cosine tails again, and cascode_core reads the cosine sink margins on xqgain.xmnfac and xqgain.xmnfau. Note that without qgain_trim, TCA and TCB of vi_converter carry only the subtracted current, which flows out of the pin. When you change a cell's ports, run every block bench that instantiates it at tt.
