[parameters]
r1 = 33361.6
r2a = = 283567
