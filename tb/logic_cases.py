"""Logic bench case names."""

INTEGER_WORDS = list(range(12, 21))
FRACTIONAL_WORDS = [(13, 0x4000), (16, 0x2000), (19, 0xC000)]
# every integer word again around the plant at ff, 125 C and 1.89 V
HOT_WORDS = INTEGER_WORDS

COLD_STARTS = ([f"cold_start_{word}" for word in INTEGER_WORDS]
               + [f"cold_start_{word}_{fraction:04x}" for word, fraction in FRACTIONAL_WORDS]
               + [f"cold_start_{word}_ff_hot" for word in HOT_WORDS])

OTHER_CASES = ["no_band_holds", "lock_never_comes", "loss_of_lock", "ref_stopped_high",
               "ref_stopped_low", "ref_returns_drifted", "reset_while_locked",
               "word_change_while_locked", "word_refused", "band_override",
               "disable_and_start", "self_test"]

CASES = COLD_STARTS + OTHER_CASES
