# Retimer load on QI slowed the hop at slow_hot

With the retimer taking QI, each QI drives the next stage's input and 4.5 um of retimer gate. At slow_hot, 3.6 GHz, QI of the hot stage fell about 175 ps after the edge, X of the next stage reached only 0.55 V before the capturing edge, and the one was lost (`signoff sim` ring, case 1, slow_hot, 6 phase errors after a reload). The QI pull-down was raised from 2 to 3 um, after which the same run counted with no error.
