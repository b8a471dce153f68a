# made-up kind whose first procedure is never closed

namespace eval garbled {}

proc garbled::defaults {} {
    return {kind garbled name ""}
