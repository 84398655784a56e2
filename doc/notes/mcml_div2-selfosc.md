# mcml_div2 free-runs on a balanced clock

When the forwarded clock is held off, the divider input sits at zero differential and the clock buffer leaves both latches half transparent. The two latches and the inversion in the loop then form a two-stage ring, and the divider free-runs at 1.10 to 2.03 GHz with 0.53 to 0.61 V of differential swing on QA (benches/div2.sp, schematic, slow to fast, with the 16 um hold pair). The CK625 converter turns this into full-swing CMOS toggles, so logic behind the far die's divider would see a false clock. Holding RST high stops it at every corner that was run, because QA and QB stay below zero (QA at most -0.23 V, QB at most -0.97 V). RST must therefore be high whenever the forwarded clock is held off or absent. At half=1 (625 MHz clock) the free run is slower (0.77 GHz at typ), and RST high stops it in the same way.
