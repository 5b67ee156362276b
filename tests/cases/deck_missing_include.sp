Deck whose include is not there
.include no_such_part.sp
.end
