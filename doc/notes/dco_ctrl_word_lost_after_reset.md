# dco_ctrl: word lost after reset

In the first Icarus run of dco_ctrl, a word presented for the second clock edge after the rise of rst_n was not taken, and the outputs stayed at 0. The reset is released through a two-flop synchroniser, so the word registers leave reset only on the second rising clk edge after rst_n rises, and nothing is loaded on or before that edge. The logic was left as it is. The ctrl bench now releases rst_n at 10 ns and presents its first word for the edge at 35 ns, and the datasheet must state that the word is taken from the third edge after the rise of rst_n.
