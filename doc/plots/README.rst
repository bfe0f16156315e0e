Datasheet plots
===============

``make plots`` generates these pictures with ``tools/plots.tcl`` from one
sign-off run's folder. Every plot here comes from the clean-clone sign-off run of commit 9eaa648.
The folders are relative to that run's output folder.

.. list-table::
   :header-rows: 1

   * - Plot
     - Bench and run folder
     - Netlist
   * - tone.png
     - calib bench, ``spec/calib/tt_voff_-0.012`` (out, rep), and tone bench, ``spec/tone/tt_fclk_25000000.0`` (v02)
     - extracted core
   * - spectrum.png
     - tone bench, ``spec/tone/tt_fclk_25000000.0`` (v02)
     - extracted core
   * - ratio.png
     - tone bench, ``spec/tone/CORNER_fclk_CLOCK`` for tt, ss_cold and ff_hot at 2.5, 25 and 40 MHz (post.log)
     - extracted core
   * - search.png
     - calib bench, ``spec/calib/tt_voff_-0.012`` (decisions.txt, run.log)
     - extracted core
   * - startup.png
     - startup bench, ``spec/startup/CORNER`` for tt, ss_cold and ff_hot (v02.txt)
     - extracted core
   * - offset.png
     - offset bench, ``spec/offset/CORNER_sample_N`` for tt, ss_cold and ff_hot, 30 samples each (post.log, path_offset_mv)
     - schematic
   * - drift.png
     - drift bench, ``spec/drift/CORNER_sample_N`` for tt, ss_cold and ff_hot, 3 samples each (v02.txt, measured again with the run's own drift.tcl command)
     - extracted core
