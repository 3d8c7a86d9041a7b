# dfe_summer: a figure name read as an ngspice error

The settling testbench printed a figure called `error_at_35ps_mv`, and scripts/run_deck.sh failed the run even though the simulation was clean. The script treats any log line that starts with "error" (in any case) as an ngspice error.

The figure was renamed `residual_35ps_mv`. Figure names in our decks must not begin with "error".
