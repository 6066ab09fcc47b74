* column bias: the column's share of the bias mirror (reference quarter, decoupling and sink), drawn
* from the same lines as the column cell; only the column-current bench instantiates it
.subckt column_bias vss ibias col

{% include "column_bias.part" %}.ends column_bias
