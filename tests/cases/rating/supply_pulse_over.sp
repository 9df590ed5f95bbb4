* input pulse just over the rating
VA a 0 pulse(0 3.31 1n 100p 100p 4.9n 10n)
