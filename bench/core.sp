* RIBMIX core bench
* ------------------------------------------------------------------------
* core.sp  Whole circuit around the drawn Gilbert core
* ------------------------------------------------------------------------
* The deck is the mixer bench. Only the configuration that runs it
* differs, because it swaps the core's schematic for its extraction.

.include mixer.sp
