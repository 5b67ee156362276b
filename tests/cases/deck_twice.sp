Deck that includes one subcircuit twice
.include macro_part.sp
.include "macro_part.sp"
.end
