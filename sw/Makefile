# ==============================================================================
# Makefile : shared bring-up library
# ==============================================================================

OUT    ?= ../build/sw
CFLAGS := -std=c99 -Wall -Wextra -Werror -O2 -fPIC

$(OUT)/libdll.so: dll.c dll.h dll_regs.h Makefile
	@mkdir -p $(OUT)
	cc $(CFLAGS) -shared -o $@ dll.c
