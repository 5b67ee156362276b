Deck that includes the array that its configuration lists
.include macro_part.sp
.include array_part.sp
xdut a b ciestor_periphery
.end
